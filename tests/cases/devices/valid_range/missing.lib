* corner library without a valid range block
*
.LIB mos_tt
.ENDL mos_tt
