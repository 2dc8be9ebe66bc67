* corner library with an hv-like valid range, one length line a polarity
*
* Valid range for model:                L = (0.5 - 8)um   nmos
*                                       L = (0.6 - 8)um   pmos
*                                       W = (0.25 - 8)um
*
.LIB mos_tt
.ENDL mos_tt
