* Tap driver input

.subckt tapload in vdda vss units=8
xp out in vdda vdda sg13_lv_pmos w={units*1.6u} l=0.13u as={units*0.544p} ad={units*0.544p} ps={units*3.2u+0.68u} pd={units*3.2u+0.68u}
xn out in vss vss sg13_lv_nmos w={units*0.8u} l=0.13u as={units*0.272p} ad={units*0.272p} ps={units*1.6u+0.68u} pd={units*1.6u+0.68u}
xc out vss cparasitic c={units*15f}
.ends tapload
