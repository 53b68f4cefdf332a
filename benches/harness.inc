* jinfirpa bench harness

* package, 1 nH and 0.2 ohm on every supply pin
vsupa supa 0 {vdd}
lpkga supa pkga 1n
rpkga pkga vdda 0.2
vsupd supd 0 {vdd}
lpkgd supd pkgd 1n
rpkgd pkgd vddd 0.2
lpkgs vss pkgs 1n
rpkgs pkgs 0 0.2

* source resistance of the phase and stream drivers
rph0 ph0_s ph0 100
rph1 ph1_s ph1 100
rph2 ph2_s ph2 100
rph3 ph3_s ph3 100
rdini din_i_s din_i 100
rdinq din_q_s din_q 100

* device under test
xdut din_i din_q ph0 ph1 ph2 ph3 clk_en tap_en pre_en div_en vdda vddd vss outp outn jinfirpa

* matching network, inductor Q of 15 at 900 MHz
* L1 resonates the array's 0.5 pF differential, Cp and L2 turn the 50 ohm load into about
* 200 ohm differential. No element reaches a rail, so the precharge alone sets the common mode.
.param w0=5.6549e9 lser=30.3n cshunt=1.53p lload=7.66n
l1p outp n1p {lser}
r1p n1p ap {w0*lser/15}
l1n outn n1n {lser}
r1n n1n an {w0*lser/15}
cpar ap an {cshunt}
l2p ap n2p {lload}
r2p n2p lp {w0*lload/15}
l2n an n2n {lload}
r2n n2n ln {w0*lload/15}
rload lp ln 50
