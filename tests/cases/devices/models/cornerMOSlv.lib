* corner library with an lv-like valid range, both polarities on one line
*
* Valid range for model:                L = (0.15 - 8)um
*                                       W = (0.2 - 8)um
*
.LIB mos_tt
.ENDL mos_tt
