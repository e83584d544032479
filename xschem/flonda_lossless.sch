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
C {iopin.sym} -300 -640 0 0 {name=p14 lab=z1}
C {ipin.sym} -300 -620 0 0 {name=p15 lab=gsink}
C {iopin.sym} -300 -600 0 0 {name=p16 lab=vwell}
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
C {lab_pin.sym} 2500 -320 0 0 {name=l26 lab=e3c}
C {lab_pin.sym} 2540 -290 0 1 {name=l27 lab=c2}
C {lab_pin.sym} 2540 -320 0 1 {name=l28 lab=z2}
T {in the z2 pocket on e3c, so c2 follows l2d and MI1 to MI6 keep the level shift's V_DS as z2 moves} 2560 -370 0 0 0.2 0.2 {}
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
T {INTEGRATING CAPACITOR} -100 740 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 850 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 820 0 1 {name=l87 lab=z2}
C {lab_pin.sym} 0 880 0 1 {name=l88 lab=vp}
T {20 units of 20 um, 16.3 pF; the drawn plates add 36 fF a unit} 40 800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 850 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 820 0 1 {name=l89 lab=z2}
C {lab_pin.sym} 420 880 0 1 {name=l90 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 850 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 820 0 1 {name=l91 lab=z2}
C {lab_pin.sym} 840 880 0 1 {name=l92 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 850 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 820 0 1 {name=l93 lab=z2}
C {lab_pin.sym} 1260 880 0 1 {name=l94 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 850 0 0 {name=C5 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 820 0 1 {name=l95 lab=z2}
C {lab_pin.sym} 1680 880 0 1 {name=l96 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 850 0 0 {name=C6 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 820 0 1 {name=l97 lab=z2}
C {lab_pin.sym} 2100 880 0 1 {name=l98 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 850 0 0 {name=C7 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2520 820 0 1 {name=l99 lab=z2}
C {lab_pin.sym} 2520 880 0 1 {name=l100 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2940 850 0 0 {name=C8 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2940 820 0 1 {name=l101 lab=z2}
C {lab_pin.sym} 2940 880 0 1 {name=l102 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1150 0 0 {name=C9 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1120 0 1 {name=l103 lab=z2}
C {lab_pin.sym} 0 1180 0 1 {name=l104 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1150 0 0 {name=C10 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1120 0 1 {name=l105 lab=z2}
C {lab_pin.sym} 420 1180 0 1 {name=l106 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1150 0 0 {name=C11 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 1120 0 1 {name=l107 lab=z2}
C {lab_pin.sym} 840 1180 0 1 {name=l108 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1150 0 0 {name=C12 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 1120 0 1 {name=l109 lab=z2}
C {lab_pin.sym} 1260 1180 0 1 {name=l110 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1150 0 0 {name=C13 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1680 1120 0 1 {name=l111 lab=z2}
C {lab_pin.sym} 1680 1180 0 1 {name=l112 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1150 0 0 {name=C14 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 1120 0 1 {name=l113 lab=z2}
C {lab_pin.sym} 2100 1180 0 1 {name=l114 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 1150 0 0 {name=C15 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2520 1120 0 1 {name=l115 lab=z2}
C {lab_pin.sym} 2520 1180 0 1 {name=l116 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2940 1150 0 0 {name=C16 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2940 1120 0 1 {name=l117 lab=z2}
C {lab_pin.sym} 2940 1180 0 1 {name=l118 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1450 0 0 {name=C17 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1420 0 1 {name=l119 lab=z2}
C {lab_pin.sym} 0 1480 0 1 {name=l120 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1450 0 0 {name=C18 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1420 0 1 {name=l121 lab=z2}
C {lab_pin.sym} 420 1480 0 1 {name=l122 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1450 0 0 {name=C19 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 1420 0 1 {name=l123 lab=z2}
C {lab_pin.sym} 840 1480 0 1 {name=l124 lab=vp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1450 0 0 {name=C20 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 1420 0 1 {name=l125 lab=z2}
C {lab_pin.sym} 1260 1480 0 1 {name=l126 lab=vp}
T {SUBTRACTION LOOP} -100 1910 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2020 0 0 {name=MS1 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1990 0 1 {name=l127 lab=s9}
C {lab_pin.sym} -20 2020 0 0 {name=l128 lab=b2}
C {lab_pin.sym} 20 2050 0 1 {name=l129 lab=n2}
C {lab_pin.sym} 20 2020 0 1 {name=l130 lab=n2}
T {6 units at 5/4 I_b: 3 times the level shift's density leaves MS1 to MS12 a V_DS of 1.6 U_T, and the pin moves by 3% from 1 kHz to 8 kHz} 40 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2020 0 0 {name=MS2 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1990 0 1 {name=l131 lab=s9}
C {lab_pin.sym} 400 2020 0 0 {name=l132 lab=b2}
C {lab_pin.sym} 440 2050 0 1 {name=l133 lab=n2}
C {lab_pin.sym} 440 2020 0 1 {name=l134 lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 840 2020 0 0 {name=MS3 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1990 0 1 {name=l135 lab=s9}
C {lab_pin.sym} 820 2020 0 0 {name=l136 lab=b2}
C {lab_pin.sym} 860 2050 0 1 {name=l137 lab=n2}
C {lab_pin.sym} 860 2020 0 1 {name=l138 lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2020 0 0 {name=MS4 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1990 0 1 {name=l139 lab=s9}
C {lab_pin.sym} 1240 2020 0 0 {name=l140 lab=b2}
C {lab_pin.sym} 1280 2050 0 1 {name=l141 lab=n2}
C {lab_pin.sym} 1280 2020 0 1 {name=l142 lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2020 0 0 {name=MS5 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1990 0 1 {name=l143 lab=s9}
C {lab_pin.sym} 1660 2020 0 0 {name=l144 lab=b2}
C {lab_pin.sym} 1700 2050 0 1 {name=l145 lab=n2}
C {lab_pin.sym} 1700 2020 0 1 {name=l146 lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2020 0 0 {name=MS6 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1990 0 1 {name=l147 lab=s9}
C {lab_pin.sym} 2080 2020 0 0 {name=l148 lab=b2}
C {lab_pin.sym} 2120 2050 0 1 {name=l149 lab=n2}
C {lab_pin.sym} 2120 2020 0 1 {name=l150 lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 2520 2020 0 0 {name=MS7 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1990 0 1 {name=l151 lab=z2}
C {lab_pin.sym} 2500 2020 0 0 {name=l152 lab=vdc}
C {lab_pin.sym} 2540 2050 0 1 {name=l153 lab=n2}
C {lab_pin.sym} 2540 2020 0 1 {name=l154 lab=n2}
T {6 units, the density of MI1 to MI6, so the two currents that cancel at z2 share gm/Id; take I_DC' I_b / I_x out of z2} 2560 1970 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 2020 0 0 {name=MS8 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 1990 0 1 {name=l155 lab=z2}
C {lab_pin.sym} 2920 2020 0 0 {name=l156 lab=vdc}
C {lab_pin.sym} 2960 2050 0 1 {name=l157 lab=n2}
C {lab_pin.sym} 2960 2020 0 1 {name=l158 lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 0 2320 0 0 {name=MS9 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2290 0 1 {name=l159 lab=z2}
C {lab_pin.sym} -20 2320 0 0 {name=l160 lab=vdc}
C {lab_pin.sym} 20 2350 0 1 {name=l161 lab=n2}
C {lab_pin.sym} 20 2320 0 1 {name=l162 lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 420 2320 0 0 {name=MS10 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2290 0 1 {name=l163 lab=z2}
C {lab_pin.sym} 400 2320 0 0 {name=l164 lab=vdc}
C {lab_pin.sym} 440 2350 0 1 {name=l165 lab=n2}
C {lab_pin.sym} 440 2320 0 1 {name=l166 lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 840 2320 0 0 {name=MS11 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2290 0 1 {name=l167 lab=z2}
C {lab_pin.sym} 820 2320 0 0 {name=l168 lab=vdc}
C {lab_pin.sym} 860 2350 0 1 {name=l169 lab=n2}
C {lab_pin.sym} 860 2320 0 1 {name=l170 lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2320 0 0 {name=MS12 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2290 0 1 {name=l171 lab=z2}
C {lab_pin.sym} 1240 2320 0 0 {name=l172 lab=vdc}
C {lab_pin.sym} 1280 2350 0 1 {name=l173 lab=n2}
C {lab_pin.sym} 1280 2320 0 1 {name=l174 lab=n2}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2320 0 0 {name=MQ1 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2290 0 1 {name=l175 lab=d9}
C {lab_pin.sym} 1660 2320 0 0 {name=l176 lab=b2}
C {lab_pin.sym} 1700 2350 0 1 {name=l177 lab=s9}
C {lab_pin.sym} 1700 2320 0 1 {name=l178 lab=z2}
T {15 units at the level-shift density, in the z2 pocket, hold s9 at z2, so MS1 and MS7 see the same V_DS} 1720 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2320 0 0 {name=MQ2 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2290 0 1 {name=l179 lab=d9}
C {lab_pin.sym} 2080 2320 0 0 {name=l180 lab=b2}
C {lab_pin.sym} 2120 2350 0 1 {name=l181 lab=s9}
C {lab_pin.sym} 2120 2320 0 1 {name=l182 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 2520 2320 0 0 {name=MQ3 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 2290 0 1 {name=l183 lab=d9}
C {lab_pin.sym} 2500 2320 0 0 {name=l184 lab=b2}
C {lab_pin.sym} 2540 2350 0 1 {name=l185 lab=s9}
C {lab_pin.sym} 2540 2320 0 1 {name=l186 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 2940 2320 0 0 {name=MQ4 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 2290 0 1 {name=l187 lab=d9}
C {lab_pin.sym} 2920 2320 0 0 {name=l188 lab=b2}
C {lab_pin.sym} 2960 2350 0 1 {name=l189 lab=s9}
C {lab_pin.sym} 2960 2320 0 1 {name=l190 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 0 2620 0 0 {name=MQ5 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2590 0 1 {name=l191 lab=d9}
C {lab_pin.sym} -20 2620 0 0 {name=l192 lab=b2}
C {lab_pin.sym} 20 2650 0 1 {name=l193 lab=s9}
C {lab_pin.sym} 20 2620 0 1 {name=l194 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 420 2620 0 0 {name=MQ6 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2590 0 1 {name=l195 lab=d9}
C {lab_pin.sym} 400 2620 0 0 {name=l196 lab=b2}
C {lab_pin.sym} 440 2650 0 1 {name=l197 lab=s9}
C {lab_pin.sym} 440 2620 0 1 {name=l198 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 840 2620 0 0 {name=MQ7 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2590 0 1 {name=l199 lab=d9}
C {lab_pin.sym} 820 2620 0 0 {name=l200 lab=b2}
C {lab_pin.sym} 860 2650 0 1 {name=l201 lab=s9}
C {lab_pin.sym} 860 2620 0 1 {name=l202 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2620 0 0 {name=MQ8 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2590 0 1 {name=l203 lab=d9}
C {lab_pin.sym} 1240 2620 0 0 {name=l204 lab=b2}
C {lab_pin.sym} 1280 2650 0 1 {name=l205 lab=s9}
C {lab_pin.sym} 1280 2620 0 1 {name=l206 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2620 0 0 {name=MQ9 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2590 0 1 {name=l207 lab=d9}
C {lab_pin.sym} 1660 2620 0 0 {name=l208 lab=b2}
C {lab_pin.sym} 1700 2650 0 1 {name=l209 lab=s9}
C {lab_pin.sym} 1700 2620 0 1 {name=l210 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 2100 2620 0 0 {name=MQ10 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2590 0 1 {name=l211 lab=d9}
C {lab_pin.sym} 2080 2620 0 0 {name=l212 lab=b2}
C {lab_pin.sym} 2120 2650 0 1 {name=l213 lab=s9}
C {lab_pin.sym} 2120 2620 0 1 {name=l214 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 2520 2620 0 0 {name=MQ11 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 2590 0 1 {name=l215 lab=d9}
C {lab_pin.sym} 2500 2620 0 0 {name=l216 lab=b2}
C {lab_pin.sym} 2540 2650 0 1 {name=l217 lab=s9}
C {lab_pin.sym} 2540 2620 0 1 {name=l218 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 2940 2620 0 0 {name=MQ12 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 2590 0 1 {name=l219 lab=d9}
C {lab_pin.sym} 2920 2620 0 0 {name=l220 lab=b2}
C {lab_pin.sym} 2960 2650 0 1 {name=l221 lab=s9}
C {lab_pin.sym} 2960 2620 0 1 {name=l222 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 0 2920 0 0 {name=MQ13 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2890 0 1 {name=l223 lab=d9}
C {lab_pin.sym} -20 2920 0 0 {name=l224 lab=b2}
C {lab_pin.sym} 20 2950 0 1 {name=l225 lab=s9}
C {lab_pin.sym} 20 2920 0 1 {name=l226 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 420 2920 0 0 {name=MQ14 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2890 0 1 {name=l227 lab=d9}
C {lab_pin.sym} 400 2920 0 0 {name=l228 lab=b2}
C {lab_pin.sym} 440 2950 0 1 {name=l229 lab=s9}
C {lab_pin.sym} 440 2920 0 1 {name=l230 lab=z2}
C {sky130_fd_pr/nfet_01v8.sym} 840 2920 0 0 {name=MQ15 W=5 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2890 0 1 {name=l231 lab=d9}
C {lab_pin.sym} 820 2920 0 0 {name=l232 lab=b2}
C {lab_pin.sym} 860 2950 0 1 {name=l233 lab=s9}
C {lab_pin.sym} 860 2920 0 1 {name=l234 lab=z2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1260 2920 0 0 {name=MR1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1280 2890 0 1 {name=l235 lab=n2}
C {lab_pin.sym} 1240 2920 0 0 {name=l236 lab=g10}
C {lab_pin.sym} 1280 2950 0 1 {name=l237 lab=r1}
C {lab_pin.sym} 1280 2920 0 1 {name=l238 lab=vss}
T {thick oxide, its high V_GS keeps d9 well above s9} 1300 2870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 2920 0 0 {name=MZ1 W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 2890 0 1 {name=l239 lab=r1}
C {lab_pin.sym} 1660 2920 0 0 {name=l240 lab=gsink}
C {lab_pin.sym} 1700 2950 0 1 {name=l241 lab=vss}
C {lab_pin.sym} 1700 2920 0 1 {name=l242 lab=vss}
T {lvt switch from the I_b sink mirror gate, some 30 I_b when saturated; opens the regulation path when ibias is absent} 1720 2870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2920 0 0 {name=CC2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 2890 0 1 {name=l243 lab=g10}
C {lab_pin.sym} 2100 2950 0 1 {name=l244 lab=vss}
T {0.8 pF sets the n2 loop pole below the s9 cascode pole} 2140 2870 0 0 0.2 0.2 {}
T {START-UP CLAMP} -100 3380 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3490 0 0 {name=MX1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3460 0 1 {name=l245 lab=z2}
C {lab_pin.sym} -20 3490 0 0 {name=l246 lab=b2}
C {lab_pin.sym} 20 3520 0 1 {name=l247 lab=x1}
C {lab_pin.sym} 20 3490 0 1 {name=l248 lab=z1}
T {two 1/4 units in series on b2, so the clamp carries a fixed fraction of I_b times exp((z2 - z1) / n U_T) and pulls back any start-up that leaves z2 above z1, whatever the loss. Narrow, because gate area on b2 lowers f0} 40 3440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 3490 0 0 {name=MX2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3460 0 1 {name=l249 lab=x1}
C {lab_pin.sym} 400 3490 0 0 {name=l250 lab=b2}
C {lab_pin.sym} 440 3520 0 1 {name=l251 lab=z1}
C {lab_pin.sym} 440 3490 0 1 {name=l252 lab=z1}
