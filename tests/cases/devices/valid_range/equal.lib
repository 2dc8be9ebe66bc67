* corner library with a length range whose two sizes are equal
*
* Valid range for model:                L = (0.5 - 0.5)um   nmos
*                                       L = (0.6 - 8)um   pmos
*                                       W = (0.25 - 8)um
*
.LIB mos_tt
.ENDL mos_tt
