* corner library with a width range from the larger to the smaller size
*
* Valid range for model:                L = (0.15 - 8)um
*                                       W = (8 - 0.25)um
*
.LIB mos_tt
.ENDL mos_tt
