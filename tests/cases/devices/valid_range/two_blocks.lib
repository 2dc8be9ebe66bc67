* corner library with two valid range blocks
*
* Valid range for model:                L = (0.15 - 8)um
*                                       W = (0.25 - 8)um
*
* Valid range for model:                L = (0.2 - 8)um
*                                       W = (0.25 - 8)um
*
.LIB mos_tt
.ENDL mos_tt
