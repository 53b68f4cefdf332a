* pacore
* Weighted drivers and unit-capacitor array. Tap k has w(k) = 1 3 5 7 8 7 5 3 1 unit drivers on
* each side, each unit inverter on its own 4 um x 4 um cap_cmim (about 25 fF), bottom plate to the
* driver and top plate to the output. Every tap is a two-stage taper. The first stage drives the
* units' gates, about 24 fF a unit, and 20 to 110 fF of drawn tap line. Its slices are counted
* so that every tap line sees about 9 to 10 fF a micron of first-stage width: unequal ratios
* (8.6 to 15) gave the taps unequal delays, which spoil the Hann response in the noise band
* (noise 21.2 dB at tt, 22.7 dB with equal ratios, tone bench, extracted pacore).

.subckt pacore rfp1 rfp2 rfp3 rfp4 rfp5 rfp6 rfp7 rfp8 rfp9 rfn1 rfn2 rfn3 rfn4 rfn5 rfn6 rfn7
+ rfn8 rfn9 vdda vss outp outn

* unit driver: three slices of n 1.5 um, p 4 um (n 4.5 um, p 12 um), about 0.25 kohm at ss_hot.
* One slice (0.75 kohm) met output power, but the distortion after the tap inputs folded the
* streams' shaped noise into the band around the carrier: image 29.9 dBc at ss_hot with one
* slice, 33.3 dBc with two, 35.0 dBc with three (tone bench, extracted pacore).

* tap 1, 1 unit, p side
xn1p1 dp1 rfp1 vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
xp1p1 dp1 rfp1 vdda vdda sg13_lv_pmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xnp1_1 bp1_1 dp1 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp1_1 bp1_1 dp1 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp1_1 outp bp1_1 cap_cmim w=4u l=4u

* tap 2, 3 units, p side
xn1p2 dp2 rfp2 vss vss sg13_lv_nmos w=3.6u l=0.13u ng=3 as=1.22p ad=1.22p ps=9.24u pd=9.24u
xp1p2 dp2 rfp2 vdda vdda sg13_lv_pmos w=9u l=0.13u ng=3 as=3.06p ad=3.06p ps=20u pd=20u
xnp2_1 bp2_1 dp2 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp2_1 bp2_1 dp2 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp2_1 outp bp2_1 cap_cmim w=4u l=4u
xnp2_2 bp2_2 dp2 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp2_2 bp2_2 dp2 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp2_2 outp bp2_2 cap_cmim w=4u l=4u
xnp2_3 bp2_3 dp2 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp2_3 bp2_3 dp2 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp2_3 outp bp2_3 cap_cmim w=4u l=4u

* tap 3, 5 units, p side
xn1p3 dp3 rfp3 vss vss sg13_lv_nmos w=6u l=0.13u ng=5 as=2.04p ad=2.04p ps=15.4u pd=15.4u
xp1p3 dp3 rfp3 vdda vdda sg13_lv_pmos w=15u l=0.13u ng=5 as=5.1p ad=5.1p ps=33.4u pd=33.4u
xnp3_1 bp3_1 dp3 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp3_1 bp3_1 dp3 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp3_1 outp bp3_1 cap_cmim w=4u l=4u
xnp3_2 bp3_2 dp3 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp3_2 bp3_2 dp3 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp3_2 outp bp3_2 cap_cmim w=4u l=4u
xnp3_3 bp3_3 dp3 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp3_3 bp3_3 dp3 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp3_3 outp bp3_3 cap_cmim w=4u l=4u
xnp3_4 bp3_4 dp3 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp3_4 bp3_4 dp3 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp3_4 outp bp3_4 cap_cmim w=4u l=4u
xnp3_5 bp3_5 dp3 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp3_5 bp3_5 dp3 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp3_5 outp bp3_5 cap_cmim w=4u l=4u

* tap 4, 7 units, p side
xn1p4 dp4 rfp4 vss vss sg13_lv_nmos w=8.4u l=0.13u ng=6 as=2.86p ad=2.86p ps=20.9u pd=20.9u
xp1p4 dp4 rfp4 vdda vdda sg13_lv_pmos w=21u l=0.13u ng=6 as=7.14p ad=7.14p ps=46.1u pd=46.1u
xnp4_1 bp4_1 dp4 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp4_1 bp4_1 dp4 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp4_1 outp bp4_1 cap_cmim w=4u l=4u
xnp4_2 bp4_2 dp4 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp4_2 bp4_2 dp4 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp4_2 outp bp4_2 cap_cmim w=4u l=4u
xnp4_3 bp4_3 dp4 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp4_3 bp4_3 dp4 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp4_3 outp bp4_3 cap_cmim w=4u l=4u
xnp4_4 bp4_4 dp4 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp4_4 bp4_4 dp4 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp4_4 outp bp4_4 cap_cmim w=4u l=4u
xnp4_5 bp4_5 dp4 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp4_5 bp4_5 dp4 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp4_5 outp bp4_5 cap_cmim w=4u l=4u
xnp4_6 bp4_6 dp4 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp4_6 bp4_6 dp4 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp4_6 outp bp4_6 cap_cmim w=4u l=4u
xnp4_7 bp4_7 dp4 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp4_7 bp4_7 dp4 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp4_7 outp bp4_7 cap_cmim w=4u l=4u

* tap 5, 8 units, p side
xn1p5 dp5 rfp5 vss vss sg13_lv_nmos w=8.4u l=0.13u ng=6 as=2.86p ad=2.86p ps=20.9u pd=20.9u
xp1p5 dp5 rfp5 vdda vdda sg13_lv_pmos w=21u l=0.13u ng=6 as=7.14p ad=7.14p ps=46.1u pd=46.1u
xnp5_1 bp5_1 dp5 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp5_1 bp5_1 dp5 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp5_1 outp bp5_1 cap_cmim w=4u l=4u
xnp5_2 bp5_2 dp5 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp5_2 bp5_2 dp5 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp5_2 outp bp5_2 cap_cmim w=4u l=4u
xnp5_3 bp5_3 dp5 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp5_3 bp5_3 dp5 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp5_3 outp bp5_3 cap_cmim w=4u l=4u
xnp5_4 bp5_4 dp5 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp5_4 bp5_4 dp5 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp5_4 outp bp5_4 cap_cmim w=4u l=4u
xnp5_5 bp5_5 dp5 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp5_5 bp5_5 dp5 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp5_5 outp bp5_5 cap_cmim w=4u l=4u
xnp5_6 bp5_6 dp5 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp5_6 bp5_6 dp5 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp5_6 outp bp5_6 cap_cmim w=4u l=4u
xnp5_7 bp5_7 dp5 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp5_7 bp5_7 dp5 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp5_7 outp bp5_7 cap_cmim w=4u l=4u
xnp5_8 bp5_8 dp5 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp5_8 bp5_8 dp5 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp5_8 outp bp5_8 cap_cmim w=4u l=4u

* tap 6, 7 units, p side
xn1p6 dp6 rfp6 vss vss sg13_lv_nmos w=8.4u l=0.13u ng=6 as=2.86p ad=2.86p ps=20.9u pd=20.9u
xp1p6 dp6 rfp6 vdda vdda sg13_lv_pmos w=21u l=0.13u ng=6 as=7.14p ad=7.14p ps=46.1u pd=46.1u
xnp6_1 bp6_1 dp6 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp6_1 bp6_1 dp6 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp6_1 outp bp6_1 cap_cmim w=4u l=4u
xnp6_2 bp6_2 dp6 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp6_2 bp6_2 dp6 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp6_2 outp bp6_2 cap_cmim w=4u l=4u
xnp6_3 bp6_3 dp6 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp6_3 bp6_3 dp6 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp6_3 outp bp6_3 cap_cmim w=4u l=4u
xnp6_4 bp6_4 dp6 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp6_4 bp6_4 dp6 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp6_4 outp bp6_4 cap_cmim w=4u l=4u
xnp6_5 bp6_5 dp6 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp6_5 bp6_5 dp6 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp6_5 outp bp6_5 cap_cmim w=4u l=4u
xnp6_6 bp6_6 dp6 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp6_6 bp6_6 dp6 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp6_6 outp bp6_6 cap_cmim w=4u l=4u
xnp6_7 bp6_7 dp6 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp6_7 bp6_7 dp6 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp6_7 outp bp6_7 cap_cmim w=4u l=4u

* tap 7, 5 units, p side
xn1p7 dp7 rfp7 vss vss sg13_lv_nmos w=6u l=0.13u ng=5 as=2.04p ad=2.04p ps=15.4u pd=15.4u
xp1p7 dp7 rfp7 vdda vdda sg13_lv_pmos w=15u l=0.13u ng=5 as=5.1p ad=5.1p ps=33.4u pd=33.4u
xnp7_1 bp7_1 dp7 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp7_1 bp7_1 dp7 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp7_1 outp bp7_1 cap_cmim w=4u l=4u
xnp7_2 bp7_2 dp7 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp7_2 bp7_2 dp7 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp7_2 outp bp7_2 cap_cmim w=4u l=4u
xnp7_3 bp7_3 dp7 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp7_3 bp7_3 dp7 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp7_3 outp bp7_3 cap_cmim w=4u l=4u
xnp7_4 bp7_4 dp7 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp7_4 bp7_4 dp7 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp7_4 outp bp7_4 cap_cmim w=4u l=4u
xnp7_5 bp7_5 dp7 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp7_5 bp7_5 dp7 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp7_5 outp bp7_5 cap_cmim w=4u l=4u

* tap 8, 3 units, p side
xn1p8 dp8 rfp8 vss vss sg13_lv_nmos w=3.6u l=0.13u ng=3 as=1.22p ad=1.22p ps=9.24u pd=9.24u
xp1p8 dp8 rfp8 vdda vdda sg13_lv_pmos w=9u l=0.13u ng=3 as=3.06p ad=3.06p ps=20u pd=20u
xnp8_1 bp8_1 dp8 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp8_1 bp8_1 dp8 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp8_1 outp bp8_1 cap_cmim w=4u l=4u
xnp8_2 bp8_2 dp8 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp8_2 bp8_2 dp8 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp8_2 outp bp8_2 cap_cmim w=4u l=4u
xnp8_3 bp8_3 dp8 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp8_3 bp8_3 dp8 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp8_3 outp bp8_3 cap_cmim w=4u l=4u

* tap 9, 1 unit, p side
xn1p9 dp9 rfp9 vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
xp1p9 dp9 rfp9 vdda vdda sg13_lv_pmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xnp9_1 bp9_1 dp9 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpp9_1 bp9_1 dp9 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcp9_1 outp bp9_1 cap_cmim w=4u l=4u

* tap 1, 1 unit, n side
xn1n1 dn1 rfn1 vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
xp1n1 dn1 rfn1 vdda vdda sg13_lv_pmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xnn1_1 bn1_1 dn1 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn1_1 bn1_1 dn1 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn1_1 outn bn1_1 cap_cmim w=4u l=4u

* tap 2, 3 units, n side
xn1n2 dn2 rfn2 vss vss sg13_lv_nmos w=3.6u l=0.13u ng=3 as=1.22p ad=1.22p ps=9.24u pd=9.24u
xp1n2 dn2 rfn2 vdda vdda sg13_lv_pmos w=9u l=0.13u ng=3 as=3.06p ad=3.06p ps=20u pd=20u
xnn2_1 bn2_1 dn2 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn2_1 bn2_1 dn2 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn2_1 outn bn2_1 cap_cmim w=4u l=4u
xnn2_2 bn2_2 dn2 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn2_2 bn2_2 dn2 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn2_2 outn bn2_2 cap_cmim w=4u l=4u
xnn2_3 bn2_3 dn2 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn2_3 bn2_3 dn2 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn2_3 outn bn2_3 cap_cmim w=4u l=4u

* tap 3, 5 units, n side
xn1n3 dn3 rfn3 vss vss sg13_lv_nmos w=6u l=0.13u ng=5 as=2.04p ad=2.04p ps=15.4u pd=15.4u
xp1n3 dn3 rfn3 vdda vdda sg13_lv_pmos w=15u l=0.13u ng=5 as=5.1p ad=5.1p ps=33.4u pd=33.4u
xnn3_1 bn3_1 dn3 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn3_1 bn3_1 dn3 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn3_1 outn bn3_1 cap_cmim w=4u l=4u
xnn3_2 bn3_2 dn3 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn3_2 bn3_2 dn3 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn3_2 outn bn3_2 cap_cmim w=4u l=4u
xnn3_3 bn3_3 dn3 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn3_3 bn3_3 dn3 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn3_3 outn bn3_3 cap_cmim w=4u l=4u
xnn3_4 bn3_4 dn3 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn3_4 bn3_4 dn3 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn3_4 outn bn3_4 cap_cmim w=4u l=4u
xnn3_5 bn3_5 dn3 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn3_5 bn3_5 dn3 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn3_5 outn bn3_5 cap_cmim w=4u l=4u

* tap 4, 7 units, n side
xn1n4 dn4 rfn4 vss vss sg13_lv_nmos w=8.4u l=0.13u ng=6 as=2.86p ad=2.86p ps=20.9u pd=20.9u
xp1n4 dn4 rfn4 vdda vdda sg13_lv_pmos w=21u l=0.13u ng=6 as=7.14p ad=7.14p ps=46.1u pd=46.1u
xnn4_1 bn4_1 dn4 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn4_1 bn4_1 dn4 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn4_1 outn bn4_1 cap_cmim w=4u l=4u
xnn4_2 bn4_2 dn4 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn4_2 bn4_2 dn4 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn4_2 outn bn4_2 cap_cmim w=4u l=4u
xnn4_3 bn4_3 dn4 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn4_3 bn4_3 dn4 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn4_3 outn bn4_3 cap_cmim w=4u l=4u
xnn4_4 bn4_4 dn4 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn4_4 bn4_4 dn4 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn4_4 outn bn4_4 cap_cmim w=4u l=4u
xnn4_5 bn4_5 dn4 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn4_5 bn4_5 dn4 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn4_5 outn bn4_5 cap_cmim w=4u l=4u
xnn4_6 bn4_6 dn4 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn4_6 bn4_6 dn4 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn4_6 outn bn4_6 cap_cmim w=4u l=4u
xnn4_7 bn4_7 dn4 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn4_7 bn4_7 dn4 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn4_7 outn bn4_7 cap_cmim w=4u l=4u

* tap 5, 8 units, n side
xn1n5 dn5 rfn5 vss vss sg13_lv_nmos w=8.4u l=0.13u ng=6 as=2.86p ad=2.86p ps=20.9u pd=20.9u
xp1n5 dn5 rfn5 vdda vdda sg13_lv_pmos w=21u l=0.13u ng=6 as=7.14p ad=7.14p ps=46.1u pd=46.1u
xnn5_1 bn5_1 dn5 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn5_1 bn5_1 dn5 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn5_1 outn bn5_1 cap_cmim w=4u l=4u
xnn5_2 bn5_2 dn5 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn5_2 bn5_2 dn5 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn5_2 outn bn5_2 cap_cmim w=4u l=4u
xnn5_3 bn5_3 dn5 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn5_3 bn5_3 dn5 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn5_3 outn bn5_3 cap_cmim w=4u l=4u
xnn5_4 bn5_4 dn5 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn5_4 bn5_4 dn5 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn5_4 outn bn5_4 cap_cmim w=4u l=4u
xnn5_5 bn5_5 dn5 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn5_5 bn5_5 dn5 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn5_5 outn bn5_5 cap_cmim w=4u l=4u
xnn5_6 bn5_6 dn5 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn5_6 bn5_6 dn5 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn5_6 outn bn5_6 cap_cmim w=4u l=4u
xnn5_7 bn5_7 dn5 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn5_7 bn5_7 dn5 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn5_7 outn bn5_7 cap_cmim w=4u l=4u
xnn5_8 bn5_8 dn5 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn5_8 bn5_8 dn5 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn5_8 outn bn5_8 cap_cmim w=4u l=4u

* tap 6, 7 units, n side
xn1n6 dn6 rfn6 vss vss sg13_lv_nmos w=8.4u l=0.13u ng=6 as=2.86p ad=2.86p ps=20.9u pd=20.9u
xp1n6 dn6 rfn6 vdda vdda sg13_lv_pmos w=21u l=0.13u ng=6 as=7.14p ad=7.14p ps=46.1u pd=46.1u
xnn6_1 bn6_1 dn6 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn6_1 bn6_1 dn6 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn6_1 outn bn6_1 cap_cmim w=4u l=4u
xnn6_2 bn6_2 dn6 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn6_2 bn6_2 dn6 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn6_2 outn bn6_2 cap_cmim w=4u l=4u
xnn6_3 bn6_3 dn6 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn6_3 bn6_3 dn6 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn6_3 outn bn6_3 cap_cmim w=4u l=4u
xnn6_4 bn6_4 dn6 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn6_4 bn6_4 dn6 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn6_4 outn bn6_4 cap_cmim w=4u l=4u
xnn6_5 bn6_5 dn6 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn6_5 bn6_5 dn6 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn6_5 outn bn6_5 cap_cmim w=4u l=4u
xnn6_6 bn6_6 dn6 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn6_6 bn6_6 dn6 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn6_6 outn bn6_6 cap_cmim w=4u l=4u
xnn6_7 bn6_7 dn6 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn6_7 bn6_7 dn6 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn6_7 outn bn6_7 cap_cmim w=4u l=4u

* tap 7, 5 units, n side
xn1n7 dn7 rfn7 vss vss sg13_lv_nmos w=6u l=0.13u ng=5 as=2.04p ad=2.04p ps=15.4u pd=15.4u
xp1n7 dn7 rfn7 vdda vdda sg13_lv_pmos w=15u l=0.13u ng=5 as=5.1p ad=5.1p ps=33.4u pd=33.4u
xnn7_1 bn7_1 dn7 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn7_1 bn7_1 dn7 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn7_1 outn bn7_1 cap_cmim w=4u l=4u
xnn7_2 bn7_2 dn7 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn7_2 bn7_2 dn7 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn7_2 outn bn7_2 cap_cmim w=4u l=4u
xnn7_3 bn7_3 dn7 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn7_3 bn7_3 dn7 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn7_3 outn bn7_3 cap_cmim w=4u l=4u
xnn7_4 bn7_4 dn7 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn7_4 bn7_4 dn7 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn7_4 outn bn7_4 cap_cmim w=4u l=4u
xnn7_5 bn7_5 dn7 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn7_5 bn7_5 dn7 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn7_5 outn bn7_5 cap_cmim w=4u l=4u

* tap 8, 3 units, n side
xn1n8 dn8 rfn8 vss vss sg13_lv_nmos w=3.6u l=0.13u ng=3 as=1.22p ad=1.22p ps=9.24u pd=9.24u
xp1n8 dn8 rfn8 vdda vdda sg13_lv_pmos w=9u l=0.13u ng=3 as=3.06p ad=3.06p ps=20u pd=20u
xnn8_1 bn8_1 dn8 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn8_1 bn8_1 dn8 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn8_1 outn bn8_1 cap_cmim w=4u l=4u
xnn8_2 bn8_2 dn8 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn8_2 bn8_2 dn8 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn8_2 outn bn8_2 cap_cmim w=4u l=4u
xnn8_3 bn8_3 dn8 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn8_3 bn8_3 dn8 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn8_3 outn bn8_3 cap_cmim w=4u l=4u

* tap 9, 1 unit, n side
xn1n9 dn9 rfn9 vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
xp1n9 dn9 rfn9 vdda vdda sg13_lv_pmos w=3.5u l=0.13u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u
xnn9_1 bn9_1 dn9 vss vss sg13_lv_nmos w=4.5u l=0.13u ng=3 as=1.53p ad=1.53p ps=11.04u pd=11.04u
xpn9_1 bn9_1 dn9 vdda vdda sg13_lv_pmos w=12u l=0.13u ng=3 as=4.08p ad=4.08p ps=26.04u pd=26.04u
xcn9_1 outn bn9_1 cap_cmim w=4u l=4u

* vdda decoupling, 60 pF against the 1 nH package
* At full scale vdda stays within 1.190 and 1.211 V at tt. The 1 nH and 60 pF resonate near
* 650 MHz with a Q of about 20, away from the 900 MHz carrier and its 1.8 GHz supply current.
xdec vdda vss cap_cmim w=50u l=50u m=16
.ends pacore
