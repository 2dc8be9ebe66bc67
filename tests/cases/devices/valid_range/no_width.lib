* corner library whose valid range gives no width
*
* Valid range for model:                L = (0.15 - 8)um
*
.LIB mos_tt
.ENDL mos_tt
