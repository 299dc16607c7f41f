.subckt pair a b vss
xn a b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ; comment with w=9u that is not read
xc a vss cap_cmim w=4u l=4u
xw a vss cparasitic c=5f
.ends pair
.subckt top a b vss
x1 a b vss pair
x2 b a vss pair
xbuf a b vss vss sg13g2_buf_1
.ends top
