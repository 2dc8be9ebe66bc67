* corner library whose valid range gives no pmos length
*
* Valid range for model:                L = (0.5 - 8)um   nmos
*                                       W = (0.25 - 8)um
*
.LIB mos_tt
.ENDL mos_tt
