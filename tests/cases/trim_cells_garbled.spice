* The cells of bench trim
* jelra_pfd, extracted by Magic
c1 ref vss 1f
.ends
