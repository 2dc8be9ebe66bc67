* corner library with a garbled length line
*
* Valid range for model:                L = (0.15 - 8)um   nmos
*                                       L = 0.6um to 8um   pmos
*                                       W = (0.25 - 8)um
*
.LIB mos_tt
.ENDL mos_tt
