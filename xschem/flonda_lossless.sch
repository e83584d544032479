v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -880 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -860 0 0 {name=p3 lab=vp}
C {ipin.sym} -300 -840 0 0 {name=p4 lab=b1}
C {iopin.sym} -300 -820 0 0 {name=p5 lab=z2}
C {opin.sym} -300 -800 0 0 {name=p6 lab=b2}
C {iopin.sym} -300 -780 0 0 {name=p7 lab=vdc}
C {iopin.sym} -300 -760 0 0 {name=p8 lab=d9}
C {ipin.sym} -300 -740 0 0 {name=p9 lab=g10}
C {opin.sym} -300 -720 0 0 {name=p10 lab=e3a}
C {ipin.sym} -300 -700 0 0 {name=p11 lab=e3c}
C {opin.sym} -300 -680 0 0 {name=p12 lab=e4a}
C {ipin.sym} -300 -660 0 0 {name=p13 lab=e4c}
C {ipin.sym} -300 -640 0 0 {name=p14 lab=vcas}
C {iopin.sym} -300 -620 0 0 {name=p15 lab=z1}
C {ipin.sym} -300 -600 0 0 {name=p16 lab=gsink}
T {TRANSLINEAR LOOP} -100 -430 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -320 0 0 {name=MI1 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -350 0 1 {name=l1 lab=c2}
C {lab_pin.sym} -20 -320 0 0 {name=l2 lab=b1}
C {lab_pin.sym} 20 -290 0 1 {name=l3 lab=z2}
C {lab_pin.sym} 20 -320 0 1 {name=l4 lab=z2}
T {6 units, loop factor 1 with 12 at I_b} 40 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 -320 0 0 {name=MI2 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -350 0 1 {name=l5 lab=c2}
C {lab_pin.sym} 400 -320 0 0 {name=l6 lab=b1}
C {lab_pin.sym} 440 -290 0 1 {name=l7 lab=z2}
C {lab_pin.sym} 440 -320 0 1 {name=l8 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 840 -320 0 0 {name=MI3 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -350 0 1 {name=l9 lab=c2}
C {lab_pin.sym} 820 -320 0 0 {name=l10 lab=b1}
C {lab_pin.sym} 860 -290 0 1 {name=l11 lab=z2}
C {lab_pin.sym} 860 -320 0 1 {name=l12 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -320 0 0 {name=MI4 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -350 0 1 {name=l13 lab=c2}
C {lab_pin.sym} 1240 -320 0 0 {name=l14 lab=b1}
C {lab_pin.sym} 1280 -290 0 1 {name=l15 lab=z2}
C {lab_pin.sym} 1280 -320 0 1 {name=l16 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -320 0 0 {name=MI5 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -350 0 1 {name=l17 lab=c2}
C {lab_pin.sym} 1660 -320 0 0 {name=l18 lab=b1}
C {lab_pin.sym} 1700 -290 0 1 {name=l19 lab=z2}
C {lab_pin.sym} 1700 -320 0 1 {name=l20 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -320 0 0 {name=MI6 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -350 0 1 {name=l21 lab=c2}
C {lab_pin.sym} 2080 -320 0 0 {name=l22 lab=b1}
C {lab_pin.sym} 2120 -290 0 1 {name=l23 lab=z2}
C {lab_pin.sym} 2120 -320 0 1 {name=l24 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -320 0 0 {name=MK1 W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 -350 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 2500 -320 0 0 {name=l26 lab=vcas}
C {lab_pin.sym} 2540 -290 0 1 {name=l27 lab=c2}
C {lab_pin.sym} 2540 -320 0 1 {name=l28 lab=vss}
T {drain held near the diodes V_DS} 2560 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -320 0 0 {name=ML1 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 -350 0 1 {name=l29 lab=l2d}
C {lab_pin.sym} 2920 -320 0 0 {name=l30 lab=b2}
C {lab_pin.sym} 2960 -290 0 1 {name=l31 lab=z2}
C {lab_pin.sym} 2960 -320 0 1 {name=l32 lab=z2}
T {12 units at I_b} 2980 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -20 0 0 {name=ML2 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l33 lab=l2d}
C {lab_pin.sym} -20 -20 0 0 {name=l34 lab=b2}
C {lab_pin.sym} 20 10 0 1 {name=l35 lab=z2}
C {lab_pin.sym} 20 -20 0 1 {name=l36 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 420 -20 0 0 {name=ML3 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -50 0 1 {name=l37 lab=l2d}
C {lab_pin.sym} 400 -20 0 0 {name=l38 lab=b2}
C {lab_pin.sym} 440 10 0 1 {name=l39 lab=z2}
C {lab_pin.sym} 440 -20 0 1 {name=l40 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 840 -20 0 0 {name=ML4 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -50 0 1 {name=l41 lab=l2d}
C {lab_pin.sym} 820 -20 0 0 {name=l42 lab=b2}
C {lab_pin.sym} 860 10 0 1 {name=l43 lab=z2}
C {lab_pin.sym} 860 -20 0 1 {name=l44 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -20 0 0 {name=ML5 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -50 0 1 {name=l45 lab=l2d}
C {lab_pin.sym} 1240 -20 0 0 {name=l46 lab=b2}
C {lab_pin.sym} 1280 10 0 1 {name=l47 lab=z2}
C {lab_pin.sym} 1280 -20 0 1 {name=l48 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -20 0 0 {name=ML6 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -50 0 1 {name=l49 lab=l2d}
C {lab_pin.sym} 1660 -20 0 0 {name=l50 lab=b2}
C {lab_pin.sym} 1700 10 0 1 {name=l51 lab=z2}
C {lab_pin.sym} 1700 -20 0 1 {name=l52 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -20 0 0 {name=ML7 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -50 0 1 {name=l53 lab=l2d}
C {lab_pin.sym} 2080 -20 0 0 {name=l54 lab=b2}
C {lab_pin.sym} 2120 10 0 1 {name=l55 lab=z2}
C {lab_pin.sym} 2120 -20 0 1 {name=l56 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 2520 -20 0 0 {name=ML8 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 -50 0 1 {name=l57 lab=l2d}
C {lab_pin.sym} 2500 -20 0 0 {name=l58 lab=b2}
C {lab_pin.sym} 2540 10 0 1 {name=l59 lab=z2}
C {lab_pin.sym} 2540 -20 0 1 {name=l60 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -20 0 0 {name=ML9 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 -50 0 1 {name=l61 lab=l2d}
C {lab_pin.sym} 2920 -20 0 0 {name=l62 lab=b2}
C {lab_pin.sym} 2960 10 0 1 {name=l63 lab=z2}
C {lab_pin.sym} 2960 -20 0 1 {name=l64 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 0 280 0 0 {name=ML10 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 0 1 {name=l65 lab=l2d}
C {lab_pin.sym} -20 280 0 0 {name=l66 lab=b2}
C {lab_pin.sym} 20 310 0 1 {name=l67 lab=z2}
C {lab_pin.sym} 20 280 0 1 {name=l68 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 420 280 0 0 {name=ML11 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 250 0 1 {name=l69 lab=l2d}
C {lab_pin.sym} 400 280 0 0 {name=l70 lab=b2}
C {lab_pin.sym} 440 310 0 1 {name=l71 lab=z2}
C {lab_pin.sym} 440 280 0 1 {name=l72 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 840 280 0 0 {name=ML12 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 250 0 1 {name=l73 lab=l2d}
C {lab_pin.sym} 820 280 0 0 {name=l74 lab=b2}
C {lab_pin.sym} 860 310 0 1 {name=l75 lab=z2}
C {lab_pin.sym} 860 280 0 1 {name=l76 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 1260 280 0 0 {name=MC1 W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 250 0 1 {name=l77 lab=b2}
C {lab_pin.sym} 1240 280 0 0 {name=l78 lab=e3c}
C {lab_pin.sym} 1280 310 0 1 {name=l79 lab=l2d}
C {lab_pin.sym} 1280 280 0 1 {name=l80 lab=z2}
T {regulated cascode} 1300 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 280 0 0 {name=MA1 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 250 0 1 {name=l81 lab=e3a}
C {lab_pin.sym} 1660 280 0 0 {name=l82 lab=l2d}
C {lab_pin.sym} 1700 310 0 1 {name=l83 lab=z2}
C {lab_pin.sym} 1700 280 0 1 {name=l84 lab=z2}
T {bias I_b/4 returns into z2} 1720 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 280 0 0 {name=CC1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 250 0 1 {name=l85 lab=e3c}
C {lab_pin.sym} 2100 310 0 1 {name=l86 lab=vss}
T {loop compensation} 2140 230 0 0 0.2 0.2 {}
T {INTEGRATING CAPACITOR} -100 640 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 750 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 720 0 1 {name=l87 lab=z2}
C {lab_pin.sym} 0 780 0 1 {name=l88 lab=vp}
T {20 units of 20 um, 16.3 pF; the drawn plates add 36 fF a unit} 40 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 750 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 720 0 1 {name=l89 lab=z2}
C {lab_pin.sym} 420 780 0 1 {name=l90 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 750 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 720 0 1 {name=l91 lab=z2}
C {lab_pin.sym} 840 780 0 1 {name=l92 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 750 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 720 0 1 {name=l93 lab=z2}
C {lab_pin.sym} 1260 780 0 1 {name=l94 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 750 0 0 {name=C5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 720 0 1 {name=l95 lab=z2}
C {lab_pin.sym} 1680 780 0 1 {name=l96 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 750 0 0 {name=C6 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 720 0 1 {name=l97 lab=z2}
C {lab_pin.sym} 2100 780 0 1 {name=l98 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 750 0 0 {name=C7 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2520 720 0 1 {name=l99 lab=z2}
C {lab_pin.sym} 2520 780 0 1 {name=l100 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2940 750 0 0 {name=C8 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2940 720 0 1 {name=l101 lab=z2}
C {lab_pin.sym} 2940 780 0 1 {name=l102 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1050 0 0 {name=C9 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1020 0 1 {name=l103 lab=z2}
C {lab_pin.sym} 0 1080 0 1 {name=l104 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1050 0 0 {name=C10 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1020 0 1 {name=l105 lab=z2}
C {lab_pin.sym} 420 1080 0 1 {name=l106 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1050 0 0 {name=C11 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 1020 0 1 {name=l107 lab=z2}
C {lab_pin.sym} 840 1080 0 1 {name=l108 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1050 0 0 {name=C12 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 1020 0 1 {name=l109 lab=z2}
C {lab_pin.sym} 1260 1080 0 1 {name=l110 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1050 0 0 {name=C13 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 1020 0 1 {name=l111 lab=z2}
C {lab_pin.sym} 1680 1080 0 1 {name=l112 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1050 0 0 {name=C14 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1020 0 1 {name=l113 lab=z2}
C {lab_pin.sym} 2100 1080 0 1 {name=l114 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 1050 0 0 {name=C15 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2520 1020 0 1 {name=l115 lab=z2}
C {lab_pin.sym} 2520 1080 0 1 {name=l116 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2940 1050 0 0 {name=C16 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2940 1020 0 1 {name=l117 lab=z2}
C {lab_pin.sym} 2940 1080 0 1 {name=l118 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1350 0 0 {name=C17 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1320 0 1 {name=l119 lab=z2}
C {lab_pin.sym} 0 1380 0 1 {name=l120 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1350 0 0 {name=C18 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1320 0 1 {name=l121 lab=z2}
C {lab_pin.sym} 420 1380 0 1 {name=l122 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1350 0 0 {name=C19 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 1320 0 1 {name=l123 lab=z2}
C {lab_pin.sym} 840 1380 0 1 {name=l124 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1350 0 0 {name=C20 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 1320 0 1 {name=l125 lab=z2}
C {lab_pin.sym} 1260 1380 0 1 {name=l126 lab=vp}
T {SUBTRACTION LOOP} -100 1710 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MS1 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l131 lab=s9}
C {lab_pin.sym} -20 1820 0 0 {name=l132 lab=b2}
C {lab_pin.sym} 20 1850 0 1 {name=l133 lab=n2}
C {lab_pin.sym} 20 1820 0 1 {name=l134 lab=n2}
T {4 units at 5/4 I_b, sized with MS5 to MS7 so the moderate-inversion terms of the DC loop cancel} 40 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1820 0 0 {name=MS2 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1790 0 1 {name=l135 lab=s9}
C {lab_pin.sym} 400 1820 0 0 {name=l136 lab=b2}
C {lab_pin.sym} 440 1850 0 1 {name=l137 lab=n2}
C {lab_pin.sym} 440 1820 0 1 {name=l138 lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 840 1820 0 0 {name=MS3 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1790 0 1 {name=l139 lab=s9}
C {lab_pin.sym} 820 1820 0 0 {name=l140 lab=b2}
C {lab_pin.sym} 860 1850 0 1 {name=l141 lab=n2}
C {lab_pin.sym} 860 1820 0 1 {name=l142 lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1820 0 0 {name=MS4 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 1 {name=l143 lab=s9}
C {lab_pin.sym} 1240 1820 0 0 {name=l144 lab=b2}
C {lab_pin.sym} 1280 1850 0 1 {name=l145 lab=n2}
C {lab_pin.sym} 1280 1820 0 1 {name=l146 lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1820 0 0 {name=MS5 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1790 0 1 {name=l147 lab=z2}
C {lab_pin.sym} 1660 1820 0 0 {name=l148 lab=vdc}
C {lab_pin.sym} 1700 1850 0 1 {name=l149 lab=n2}
C {lab_pin.sym} 1700 1820 0 1 {name=l150 lab=n2}
T {3 units, take I_DC' I_b / I_x out of z2} 1720 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1820 0 0 {name=MS6 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1790 0 1 {name=l151 lab=z2}
C {lab_pin.sym} 2080 1820 0 0 {name=l152 lab=vdc}
C {lab_pin.sym} 2120 1850 0 1 {name=l153 lab=n2}
C {lab_pin.sym} 2120 1820 0 1 {name=l154 lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 2520 1820 0 0 {name=MS7 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1790 0 1 {name=l155 lab=z2}
C {lab_pin.sym} 2500 1820 0 0 {name=l156 lab=vdc}
C {lab_pin.sym} 2540 1850 0 1 {name=l157 lab=n2}
C {lab_pin.sym} 2540 1820 0 1 {name=l158 lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 2940 1820 0 0 {name=MQ1 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 1790 0 1 {name=l159 lab=d9}
C {lab_pin.sym} 2920 1820 0 0 {name=l160 lab=b2}
C {lab_pin.sym} 2960 1850 0 1 {name=l161 lab=s9}
C {lab_pin.sym} 2960 1820 0 1 {name=l162 lab=z2}
T {15 units at the level-shift density, in the z2 pocket, hold s9 at z2 so MS1 and MS5 see the same V_DS} 2980 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2120 0 0 {name=MQ2 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2090 0 1 {name=l163 lab=d9}
C {lab_pin.sym} -20 2120 0 0 {name=l164 lab=b2}
C {lab_pin.sym} 20 2150 0 1 {name=l165 lab=s9}
C {lab_pin.sym} 20 2120 0 1 {name=l166 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 420 2120 0 0 {name=MQ3 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2090 0 1 {name=l167 lab=d9}
C {lab_pin.sym} 400 2120 0 0 {name=l168 lab=b2}
C {lab_pin.sym} 440 2150 0 1 {name=l169 lab=s9}
C {lab_pin.sym} 440 2120 0 1 {name=l170 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 840 2120 0 0 {name=MQ4 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2090 0 1 {name=l171 lab=d9}
C {lab_pin.sym} 820 2120 0 0 {name=l172 lab=b2}
C {lab_pin.sym} 860 2150 0 1 {name=l173 lab=s9}
C {lab_pin.sym} 860 2120 0 1 {name=l174 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2120 0 0 {name=MQ5 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2090 0 1 {name=l175 lab=d9}
C {lab_pin.sym} 1240 2120 0 0 {name=l176 lab=b2}
C {lab_pin.sym} 1280 2150 0 1 {name=l177 lab=s9}
C {lab_pin.sym} 1280 2120 0 1 {name=l178 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2120 0 0 {name=MQ6 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2090 0 1 {name=l179 lab=d9}
C {lab_pin.sym} 1660 2120 0 0 {name=l180 lab=b2}
C {lab_pin.sym} 1700 2150 0 1 {name=l181 lab=s9}
C {lab_pin.sym} 1700 2120 0 1 {name=l182 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2120 0 0 {name=MQ7 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2090 0 1 {name=l183 lab=d9}
C {lab_pin.sym} 2080 2120 0 0 {name=l184 lab=b2}
C {lab_pin.sym} 2120 2150 0 1 {name=l185 lab=s9}
C {lab_pin.sym} 2120 2120 0 1 {name=l186 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 2520 2120 0 0 {name=MQ8 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 2090 0 1 {name=l187 lab=d9}
C {lab_pin.sym} 2500 2120 0 0 {name=l188 lab=b2}
C {lab_pin.sym} 2540 2150 0 1 {name=l189 lab=s9}
C {lab_pin.sym} 2540 2120 0 1 {name=l190 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 2940 2120 0 0 {name=MQ9 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 2090 0 1 {name=l191 lab=d9}
C {lab_pin.sym} 2920 2120 0 0 {name=l192 lab=b2}
C {lab_pin.sym} 2960 2150 0 1 {name=l193 lab=s9}
C {lab_pin.sym} 2960 2120 0 1 {name=l194 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 0 2420 0 0 {name=MQ10 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2390 0 1 {name=l195 lab=d9}
C {lab_pin.sym} -20 2420 0 0 {name=l196 lab=b2}
C {lab_pin.sym} 20 2450 0 1 {name=l197 lab=s9}
C {lab_pin.sym} 20 2420 0 1 {name=l198 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 420 2420 0 0 {name=MQ11 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2390 0 1 {name=l199 lab=d9}
C {lab_pin.sym} 400 2420 0 0 {name=l200 lab=b2}
C {lab_pin.sym} 440 2450 0 1 {name=l201 lab=s9}
C {lab_pin.sym} 440 2420 0 1 {name=l202 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 840 2420 0 0 {name=MQ12 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2390 0 1 {name=l203 lab=d9}
C {lab_pin.sym} 820 2420 0 0 {name=l204 lab=b2}
C {lab_pin.sym} 860 2450 0 1 {name=l205 lab=s9}
C {lab_pin.sym} 860 2420 0 1 {name=l206 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2420 0 0 {name=MQ13 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2390 0 1 {name=l207 lab=d9}
C {lab_pin.sym} 1240 2420 0 0 {name=l208 lab=b2}
C {lab_pin.sym} 1280 2450 0 1 {name=l209 lab=s9}
C {lab_pin.sym} 1280 2420 0 1 {name=l210 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2420 0 0 {name=MQ14 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2390 0 1 {name=l211 lab=d9}
C {lab_pin.sym} 1660 2420 0 0 {name=l212 lab=b2}
C {lab_pin.sym} 1700 2450 0 1 {name=l213 lab=s9}
C {lab_pin.sym} 1700 2420 0 1 {name=l214 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2420 0 0 {name=MQ15 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2390 0 1 {name=l215 lab=d9}
C {lab_pin.sym} 2080 2420 0 0 {name=l216 lab=b2}
C {lab_pin.sym} 2120 2450 0 1 {name=l217 lab=s9}
C {lab_pin.sym} 2120 2420 0 1 {name=l218 lab=z2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2520 2420 0 0 {name=MR1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2540 2390 0 1 {name=l219 lab=n2}
C {lab_pin.sym} 2500 2420 0 0 {name=l220 lab=g10}
C {lab_pin.sym} 2540 2450 0 1 {name=l221 lab=r1}
C {lab_pin.sym} 2540 2420 0 1 {name=l222 lab=vss}
T {thick oxide, its high V_GS keeps d9 well above s9} 2560 2370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2940 2420 0 0 {name=MZ1 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2960 2390 0 1 {name=l223 lab=r1}
C {lab_pin.sym} 2920 2420 0 0 {name=l224 lab=gsink}
C {lab_pin.sym} 2960 2450 0 1 {name=l225 lab=vss}
C {lab_pin.sym} 2960 2420 0 1 {name=l226 lab=vss}
T {lvt switch from the I_b sink mirror gate, some 30 I_b when saturated; opens the regulation path when ibias is absent} 2980 2370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2720 0 0 {name=CC2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 2690 0 1 {name=l227 lab=g10}
C {lab_pin.sym} 0 2750 0 1 {name=l228 lab=vss}
T {0.8 pF sets the n2 loop pole below the s9 cascode pole} 40 2670 0 0 0.2 0.2 {}
T {DC REFERENCE DIODE} -100 3080 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3190 0 0 {name=MD1 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3160 0 1 {name=l229 lab=dcd}
C {lab_pin.sym} -20 3190 0 0 {name=l230 lab=vdc}
C {lab_pin.sym} 20 3220 0 1 {name=l231 lab=vp}
C {lab_pin.sym} 20 3190 0 1 {name=l232 lab=vp}
T {11 units at I_DC} 40 3140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3190 0 0 {name=MD2 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3160 0 1 {name=l233 lab=dcd}
C {lab_pin.sym} 400 3190 0 0 {name=l234 lab=vdc}
C {lab_pin.sym} 440 3220 0 1 {name=l235 lab=vp}
C {lab_pin.sym} 440 3190 0 1 {name=l236 lab=vp}
C {sky130_fd_pr/nfet_01v8.sym} 840 3190 0 0 {name=MD3 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3160 0 1 {name=l237 lab=dcd}
C {lab_pin.sym} 820 3190 0 0 {name=l238 lab=vdc}
C {lab_pin.sym} 860 3220 0 1 {name=l239 lab=vp}
C {lab_pin.sym} 860 3190 0 1 {name=l240 lab=vp}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3190 0 0 {name=MD4 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3160 0 1 {name=l241 lab=dcd}
C {lab_pin.sym} 1240 3190 0 0 {name=l242 lab=vdc}
C {lab_pin.sym} 1280 3220 0 1 {name=l243 lab=vp}
C {lab_pin.sym} 1280 3190 0 1 {name=l244 lab=vp}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3190 0 0 {name=MD5 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3160 0 1 {name=l245 lab=dcd}
C {lab_pin.sym} 1660 3190 0 0 {name=l246 lab=vdc}
C {lab_pin.sym} 1700 3220 0 1 {name=l247 lab=vp}
C {lab_pin.sym} 1700 3190 0 1 {name=l248 lab=vp}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3190 0 0 {name=MD6 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3160 0 1 {name=l249 lab=dcd}
C {lab_pin.sym} 2080 3190 0 0 {name=l250 lab=vdc}
C {lab_pin.sym} 2120 3220 0 1 {name=l251 lab=vp}
C {lab_pin.sym} 2120 3190 0 1 {name=l252 lab=vp}
C {sky130_fd_pr/nfet_01v8.sym} 2520 3190 0 0 {name=MD7 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 3160 0 1 {name=l253 lab=dcd}
C {lab_pin.sym} 2500 3190 0 0 {name=l254 lab=vdc}
C {lab_pin.sym} 2540 3220 0 1 {name=l255 lab=vp}
C {lab_pin.sym} 2540 3190 0 1 {name=l256 lab=vp}
C {sky130_fd_pr/nfet_01v8.sym} 2940 3190 0 0 {name=MD8 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 3160 0 1 {name=l257 lab=dcd}
C {lab_pin.sym} 2920 3190 0 0 {name=l258 lab=vdc}
C {lab_pin.sym} 2960 3220 0 1 {name=l259 lab=vp}
C {lab_pin.sym} 2960 3190 0 1 {name=l260 lab=vp}
C {sky130_fd_pr/nfet_01v8.sym} 0 3490 0 0 {name=MD9 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3460 0 1 {name=l261 lab=dcd}
C {lab_pin.sym} -20 3490 0 0 {name=l262 lab=vdc}
C {lab_pin.sym} 20 3520 0 1 {name=l263 lab=vp}
C {lab_pin.sym} 20 3490 0 1 {name=l264 lab=vp}
C {sky130_fd_pr/nfet_01v8.sym} 420 3490 0 0 {name=MD10 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3460 0 1 {name=l265 lab=dcd}
C {lab_pin.sym} 400 3490 0 0 {name=l266 lab=vdc}
C {lab_pin.sym} 440 3520 0 1 {name=l267 lab=vp}
C {lab_pin.sym} 440 3490 0 1 {name=l268 lab=vp}
C {sky130_fd_pr/nfet_01v8.sym} 840 3490 0 0 {name=MD11 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3460 0 1 {name=l269 lab=dcd}
C {lab_pin.sym} 820 3490 0 0 {name=l270 lab=vdc}
C {lab_pin.sym} 860 3520 0 1 {name=l271 lab=vp}
C {lab_pin.sym} 860 3490 0 1 {name=l272 lab=vp}
C {sky130_fd_pr/nfet_01v8.sym} 1260 3490 0 0 {name=MD12 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3460 0 1 {name=l273 lab=dcd}
C {lab_pin.sym} 1240 3490 0 0 {name=l274 lab=vdc}
C {lab_pin.sym} 1280 3520 0 1 {name=l275 lab=dt1}
C {lab_pin.sym} 1280 3490 0 1 {name=l276 lab=vp}
T {trim: three units in series count as a third of a unit in weak inversion, so the pin centres at I_DC with units of one size} 1300 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3490 0 0 {name=MD13 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3460 0 1 {name=l277 lab=dt1}
C {lab_pin.sym} 1660 3490 0 0 {name=l278 lab=vdc}
C {lab_pin.sym} 1700 3520 0 1 {name=l279 lab=dt2}
C {lab_pin.sym} 1700 3490 0 1 {name=l280 lab=vp}
C {sky130_fd_pr/nfet_01v8.sym} 2100 3490 0 0 {name=MD14 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3460 0 1 {name=l281 lab=dt2}
C {lab_pin.sym} 2080 3490 0 0 {name=l282 lab=vdc}
C {lab_pin.sym} 2120 3520 0 1 {name=l283 lab=vp}
C {lab_pin.sym} 2120 3490 0 1 {name=l284 lab=vp}
C {sky130_fd_pr/nfet_01v8.sym} 2520 3490 0 0 {name=MC2 W=5 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 3460 0 1 {name=l285 lab=vdc}
C {lab_pin.sym} 2500 3490 0 0 {name=l286 lab=e4c}
C {lab_pin.sym} 2540 3520 0 1 {name=l287 lab=dcd}
C {lab_pin.sym} 2540 3490 0 1 {name=l288 lab=vp}
T {regulated cascode} 2560 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2940 3490 0 0 {name=MA2 W=10 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2960 3460 0 1 {name=l289 lab=e4a}
C {lab_pin.sym} 2920 3490 0 0 {name=l290 lab=dcd}
C {lab_pin.sym} 2960 3520 0 1 {name=l291 lab=vp}
C {lab_pin.sym} 2960 3490 0 1 {name=l292 lab=vp}
T {lvt amplifier, bias I_DC/4} 2980 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3790 0 0 {name=CC3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3760 0 1 {name=l293 lab=e4c}
C {lab_pin.sym} 0 3820 0 1 {name=l294 lab=vss}
T {loop compensation} 40 3740 0 0 0.2 0.2 {}
T {OVERLOAD CLAMP} -100 4150 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4260 0 0 {name=MX1 W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4230 0 1 {name=l295 lab=z2}
C {lab_pin.sym} -20 4260 0 0 {name=l296 lab=z2}
C {lab_pin.sym} 20 4290 0 1 {name=l297 lab=z1}
C {lab_pin.sym} 20 4260 0 1 {name=l298 lab=z1}
T {2/2: under 10 pA while z2 sits below z1, pulls z2 back within 15 ms of a start-up that leaves it 0.3 V above z1} 40 4210 0 0 0.2 0.2 {}
