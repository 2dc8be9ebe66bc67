* corner library with a length for both polarities and one for nmos
*
* Valid range for model:                L = (0.15 - 8)um
*                                       L = (0.5 - 8)um   nmos
*                                       W = (0.25 - 8)um
*
.LIB mos_tt
.ENDL mos_tt
