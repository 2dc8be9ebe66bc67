* corner library with two lengths for nmos
*
* Valid range for model:                L = (0.5 - 8)um   nmos
*                                       L = (0.6 - 8)um   pmos
*                                       L = (0.45 - 8)um   nmos
*                                       W = (0.25 - 8)um
*
.LIB mos_tt
.ENDL mos_tt
