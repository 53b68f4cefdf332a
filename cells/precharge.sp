* precharge

.subckt precharge pre_en div_en vddd vss outp outn

* control inverters
xnpb preb pre_en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xppb preb pre_en vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xndb divb div_en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpdb divb div_en vddd vddd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* divider switches, off in reset
* Each is a few kohm at most, under 2 % of the divider, so mid stays centred.
xpds top divb vddd vddd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnds bot div_en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* mid-rail divider, 2 x 280 kohm drawn
* 560 kohm drawn is 365 kohm at bcs and 85 C (tc1 -2300 ppm/K), so the divider draws 3.6 uA at
* ff_hot and stays above 330 kohm.
xrdt top mid vss rhigh w=0.5u l=86u
xrdb mid bot vss rhigh w=0.5u l=86u
xcmid mid vss cap_cmim w=12u l=12u

* transmission gates to the gate-side nodes
* Sized so that the gate stays well under the isolation resistor at mid-rail at ss_cold.
xntp gp pre_en mid vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xptp gp preb mid vddd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xntn gn pre_en mid vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xptn gn preb mid vddd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* burst keepers, 1 Mohm drawn, 0.5 um wide and 309 um long
* Without them the off gates' leakage, about 20 pA at ff_hot, carries gp and gn 0.36 V above
* mid-rail in any burst longer than about 30 ms. Each keeper holds its node within 0.1 mV of mid.
* 1 Mohm drawn is 0.66 Mohm at bcs and 85 C and 1.46 Mohm at wcs and -40 C, far above the gates'
* on-resistance, so the precharge still settles through the gates.
xrkp gp mid vss rhigh w=0.5u l=309u
xrkn gn mid vss rhigh w=0.5u l=309u

* gate-side filters, about 0.1 pF
* The outputs' 3 V swing reaches the gates as about 40 mV peak to peak at tt, well within the
* rails.
xcgp gp vss cap_cmim w=8u l=8u
xcgn gn vss cap_cmim w=8u l=8u

* output isolation, 350 kohm drawn
* Only rhigh touches outp and outn, because they swing beyond both rails. 350 kohm drawn is
* 230 kohm at bcs and 85 C and 510 kohm at wcs and -40 C.
xrip outp gp vss rhigh w=0.5u l=108u
xrin outn gn vss rhigh w=0.5u l=108u
.ends precharge
