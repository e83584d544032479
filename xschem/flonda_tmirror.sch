v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -560 0 0 {name=p3 lab=itc}
C {opin.sym} -200 -540 0 0 {name=p4 lab=ipad}
C {opin.sym} -200 -520 0 0 {name=p5 lab=vtc}
C {ipin.sym} -200 -500 0 0 {name=p6 lab=vcas}
C {opin.sym} -200 -480 0 0 {name=p7 lab=itm}
C {ipin.sym} -200 -460 0 0 {name=p8 lab=test}
C {ipin.sym} -200 -440 0 0 {name=p9 lab=tb}
T {INPUT UNIT} -100 -570 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -460 0 0 {name=M1 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -490 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -460 0 0 {name=l2 lab=itc}
C {lab_pin.sym} 20 -430 0 1 {name=l3 lab=drain_in}
C {lab_pin.sym} 20 -460 0 1 {name=l4 lab=vdd}
T {2 units, W/L 25 for headroom, 200 um2 for 0.8% match} 40 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -460 0 0 {name=M2 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -490 0 1 {name=l5 lab=drain_in}
C {lab_pin.sym} 400 -460 0 0 {name=l6 lab=cascode_gate}
C {lab_pin.sym} 440 -430 0 1 {name=l7 lab=itc}
C {lab_pin.sym} 440 -460 0 1 {name=l8 lab=vdd}
T {W/L 8 for low VSG, narrow drain for pad leakage} 460 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -460 0 0 {name=M53 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -490 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 820 -460 0 0 {name=l10 lab=itc}
C {lab_pin.sym} 860 -430 0 1 {name=l11 lab=drain_in}
C {lab_pin.sym} 860 -460 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 -460 0 0 {name=M54 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -490 0 1 {name=l13 lab=drain_in}
C {lab_pin.sym} 1240 -460 0 0 {name=l14 lab=cascode_gate}
C {lab_pin.sym} 1280 -430 0 1 {name=l15 lab=itc}
C {lab_pin.sym} 1280 -460 0 1 {name=l16 lab=vdd}
T {OUTPUT UNITS} -100 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 10 0 0 {name=M101 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -20 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 10 0 0 {name=l18 lab=itc}
C {lab_pin.sym} 20 40 0 1 {name=l19 lab=drain_out}
C {lab_pin.sym} 20 10 0 1 {name=l20 lab=vdd}
T {40 units, copies of the input mirror unit} 40 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 10 0 0 {name=M141 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -20 0 1 {name=l21 lab=drain_out}
C {lab_pin.sym} 400 10 0 0 {name=l22 lab=cascode_gate}
C {lab_pin.sym} 440 40 0 1 {name=l23 lab=ipad}
C {lab_pin.sym} 440 10 0 1 {name=l24 lab=vdd}
T {copies of the input cascode unit} 460 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 10 0 0 {name=M102 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -20 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 820 10 0 0 {name=l26 lab=itc}
C {lab_pin.sym} 860 40 0 1 {name=l27 lab=drain_out}
C {lab_pin.sym} 860 10 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 10 0 0 {name=M142 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -20 0 1 {name=l29 lab=drain_out}
C {lab_pin.sym} 1240 10 0 0 {name=l30 lab=cascode_gate}
C {lab_pin.sym} 1280 40 0 1 {name=l31 lab=ipad}
C {lab_pin.sym} 1280 10 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 10 0 0 {name=M103 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 -20 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1660 10 0 0 {name=l34 lab=itc}
C {lab_pin.sym} 1700 40 0 1 {name=l35 lab=drain_out}
C {lab_pin.sym} 1700 10 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 10 0 0 {name=M143 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -20 0 1 {name=l37 lab=drain_out}
C {lab_pin.sym} 2080 10 0 0 {name=l38 lab=cascode_gate}
C {lab_pin.sym} 2120 40 0 1 {name=l39 lab=ipad}
C {lab_pin.sym} 2120 10 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2520 10 0 0 {name=M104 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 -20 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 2500 10 0 0 {name=l42 lab=itc}
C {lab_pin.sym} 2540 40 0 1 {name=l43 lab=drain_out}
C {lab_pin.sym} 2540 10 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2940 10 0 0 {name=M144 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 -20 0 1 {name=l45 lab=drain_out}
C {lab_pin.sym} 2920 10 0 0 {name=l46 lab=cascode_gate}
C {lab_pin.sym} 2960 40 0 1 {name=l47 lab=ipad}
C {lab_pin.sym} 2960 10 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 310 0 0 {name=M105 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 280 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 310 0 0 {name=l50 lab=itc}
C {lab_pin.sym} 20 340 0 1 {name=l51 lab=drain_out}
C {lab_pin.sym} 20 310 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 310 0 0 {name=M145 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 280 0 1 {name=l53 lab=drain_out}
C {lab_pin.sym} 400 310 0 0 {name=l54 lab=cascode_gate}
C {lab_pin.sym} 440 340 0 1 {name=l55 lab=ipad}
C {lab_pin.sym} 440 310 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 310 0 0 {name=M106 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 280 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 820 310 0 0 {name=l58 lab=itc}
C {lab_pin.sym} 860 340 0 1 {name=l59 lab=drain_out}
C {lab_pin.sym} 860 310 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 310 0 0 {name=M146 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 280 0 1 {name=l61 lab=drain_out}
C {lab_pin.sym} 1240 310 0 0 {name=l62 lab=cascode_gate}
C {lab_pin.sym} 1280 340 0 1 {name=l63 lab=ipad}
C {lab_pin.sym} 1280 310 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 310 0 0 {name=M107 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 280 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1660 310 0 0 {name=l66 lab=itc}
C {lab_pin.sym} 1700 340 0 1 {name=l67 lab=drain_out}
C {lab_pin.sym} 1700 310 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 310 0 0 {name=M147 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 280 0 1 {name=l69 lab=drain_out}
C {lab_pin.sym} 2080 310 0 0 {name=l70 lab=cascode_gate}
C {lab_pin.sym} 2120 340 0 1 {name=l71 lab=ipad}
C {lab_pin.sym} 2120 310 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2520 310 0 0 {name=M108 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 280 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2500 310 0 0 {name=l74 lab=itc}
C {lab_pin.sym} 2540 340 0 1 {name=l75 lab=drain_out}
C {lab_pin.sym} 2540 310 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2940 310 0 0 {name=M148 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 280 0 1 {name=l77 lab=drain_out}
C {lab_pin.sym} 2920 310 0 0 {name=l78 lab=cascode_gate}
C {lab_pin.sym} 2960 340 0 1 {name=l79 lab=ipad}
C {lab_pin.sym} 2960 310 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 610 0 0 {name=M109 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 580 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} -20 610 0 0 {name=l82 lab=itc}
C {lab_pin.sym} 20 640 0 1 {name=l83 lab=drain_out}
C {lab_pin.sym} 20 610 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 610 0 0 {name=M149 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 580 0 1 {name=l85 lab=drain_out}
C {lab_pin.sym} 400 610 0 0 {name=l86 lab=cascode_gate}
C {lab_pin.sym} 440 640 0 1 {name=l87 lab=ipad}
C {lab_pin.sym} 440 610 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 610 0 0 {name=M110 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 580 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 820 610 0 0 {name=l90 lab=itc}
C {lab_pin.sym} 860 640 0 1 {name=l91 lab=drain_out}
C {lab_pin.sym} 860 610 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 610 0 0 {name=M150 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 580 0 1 {name=l93 lab=drain_out}
C {lab_pin.sym} 1240 610 0 0 {name=l94 lab=cascode_gate}
C {lab_pin.sym} 1280 640 0 1 {name=l95 lab=ipad}
C {lab_pin.sym} 1280 610 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 610 0 0 {name=M111 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 580 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1660 610 0 0 {name=l98 lab=itc}
C {lab_pin.sym} 1700 640 0 1 {name=l99 lab=drain_out}
C {lab_pin.sym} 1700 610 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 610 0 0 {name=M151 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 580 0 1 {name=l101 lab=drain_out}
C {lab_pin.sym} 2080 610 0 0 {name=l102 lab=cascode_gate}
C {lab_pin.sym} 2120 640 0 1 {name=l103 lab=ipad}
C {lab_pin.sym} 2120 610 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2520 610 0 0 {name=M112 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 580 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 2500 610 0 0 {name=l106 lab=itc}
C {lab_pin.sym} 2540 640 0 1 {name=l107 lab=drain_out}
C {lab_pin.sym} 2540 610 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2940 610 0 0 {name=M152 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 580 0 1 {name=l109 lab=drain_out}
C {lab_pin.sym} 2920 610 0 0 {name=l110 lab=cascode_gate}
C {lab_pin.sym} 2960 640 0 1 {name=l111 lab=ipad}
C {lab_pin.sym} 2960 610 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 910 0 0 {name=M113 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 880 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} -20 910 0 0 {name=l114 lab=itc}
C {lab_pin.sym} 20 940 0 1 {name=l115 lab=drain_out}
C {lab_pin.sym} 20 910 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 910 0 0 {name=M153 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 880 0 1 {name=l117 lab=drain_out}
C {lab_pin.sym} 400 910 0 0 {name=l118 lab=cascode_gate}
C {lab_pin.sym} 440 940 0 1 {name=l119 lab=ipad}
C {lab_pin.sym} 440 910 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 910 0 0 {name=M114 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 880 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 820 910 0 0 {name=l122 lab=itc}
C {lab_pin.sym} 860 940 0 1 {name=l123 lab=drain_out}
C {lab_pin.sym} 860 910 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 910 0 0 {name=M154 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 880 0 1 {name=l125 lab=drain_out}
C {lab_pin.sym} 1240 910 0 0 {name=l126 lab=cascode_gate}
C {lab_pin.sym} 1280 940 0 1 {name=l127 lab=ipad}
C {lab_pin.sym} 1280 910 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 910 0 0 {name=M115 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 880 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1660 910 0 0 {name=l130 lab=itc}
C {lab_pin.sym} 1700 940 0 1 {name=l131 lab=drain_out}
C {lab_pin.sym} 1700 910 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 910 0 0 {name=M155 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 880 0 1 {name=l133 lab=drain_out}
C {lab_pin.sym} 2080 910 0 0 {name=l134 lab=cascode_gate}
C {lab_pin.sym} 2120 940 0 1 {name=l135 lab=ipad}
C {lab_pin.sym} 2120 910 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2520 910 0 0 {name=M116 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 880 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 2500 910 0 0 {name=l138 lab=itc}
C {lab_pin.sym} 2540 940 0 1 {name=l139 lab=drain_out}
C {lab_pin.sym} 2540 910 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2940 910 0 0 {name=M156 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 880 0 1 {name=l141 lab=drain_out}
C {lab_pin.sym} 2920 910 0 0 {name=l142 lab=cascode_gate}
C {lab_pin.sym} 2960 940 0 1 {name=l143 lab=ipad}
C {lab_pin.sym} 2960 910 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1210 0 0 {name=M117 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1180 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} -20 1210 0 0 {name=l146 lab=itc}
C {lab_pin.sym} 20 1240 0 1 {name=l147 lab=drain_out}
C {lab_pin.sym} 20 1210 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 1210 0 0 {name=M157 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1180 0 1 {name=l149 lab=drain_out}
C {lab_pin.sym} 400 1210 0 0 {name=l150 lab=cascode_gate}
C {lab_pin.sym} 440 1240 0 1 {name=l151 lab=ipad}
C {lab_pin.sym} 440 1210 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 1210 0 0 {name=M118 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1180 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 820 1210 0 0 {name=l154 lab=itc}
C {lab_pin.sym} 860 1240 0 1 {name=l155 lab=drain_out}
C {lab_pin.sym} 860 1210 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1210 0 0 {name=M158 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1180 0 1 {name=l157 lab=drain_out}
C {lab_pin.sym} 1240 1210 0 0 {name=l158 lab=cascode_gate}
C {lab_pin.sym} 1280 1240 0 1 {name=l159 lab=ipad}
C {lab_pin.sym} 1280 1210 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1210 0 0 {name=M119 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1180 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1660 1210 0 0 {name=l162 lab=itc}
C {lab_pin.sym} 1700 1240 0 1 {name=l163 lab=drain_out}
C {lab_pin.sym} 1700 1210 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1210 0 0 {name=M159 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1180 0 1 {name=l165 lab=drain_out}
C {lab_pin.sym} 2080 1210 0 0 {name=l166 lab=cascode_gate}
C {lab_pin.sym} 2120 1240 0 1 {name=l167 lab=ipad}
C {lab_pin.sym} 2120 1210 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1210 0 0 {name=M120 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1180 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 2500 1210 0 0 {name=l170 lab=itc}
C {lab_pin.sym} 2540 1240 0 1 {name=l171 lab=drain_out}
C {lab_pin.sym} 2540 1210 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2940 1210 0 0 {name=M160 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 1180 0 1 {name=l173 lab=drain_out}
C {lab_pin.sym} 2920 1210 0 0 {name=l174 lab=cascode_gate}
C {lab_pin.sym} 2960 1240 0 1 {name=l175 lab=ipad}
C {lab_pin.sym} 2960 1210 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1510 0 0 {name=M121 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1480 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} -20 1510 0 0 {name=l178 lab=itc}
C {lab_pin.sym} 20 1540 0 1 {name=l179 lab=drain_out}
C {lab_pin.sym} 20 1510 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 1510 0 0 {name=M161 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1480 0 1 {name=l181 lab=drain_out}
C {lab_pin.sym} 400 1510 0 0 {name=l182 lab=cascode_gate}
C {lab_pin.sym} 440 1540 0 1 {name=l183 lab=ipad}
C {lab_pin.sym} 440 1510 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 1510 0 0 {name=M122 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1480 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 820 1510 0 0 {name=l186 lab=itc}
C {lab_pin.sym} 860 1540 0 1 {name=l187 lab=drain_out}
C {lab_pin.sym} 860 1510 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1510 0 0 {name=M162 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1480 0 1 {name=l189 lab=drain_out}
C {lab_pin.sym} 1240 1510 0 0 {name=l190 lab=cascode_gate}
C {lab_pin.sym} 1280 1540 0 1 {name=l191 lab=ipad}
C {lab_pin.sym} 1280 1510 0 1 {name=l192 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1510 0 0 {name=M123 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1480 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 1660 1510 0 0 {name=l194 lab=itc}
C {lab_pin.sym} 1700 1540 0 1 {name=l195 lab=drain_out}
C {lab_pin.sym} 1700 1510 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1510 0 0 {name=M163 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1480 0 1 {name=l197 lab=drain_out}
C {lab_pin.sym} 2080 1510 0 0 {name=l198 lab=cascode_gate}
C {lab_pin.sym} 2120 1540 0 1 {name=l199 lab=ipad}
C {lab_pin.sym} 2120 1510 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1510 0 0 {name=M124 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1480 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 2500 1510 0 0 {name=l202 lab=itc}
C {lab_pin.sym} 2540 1540 0 1 {name=l203 lab=drain_out}
C {lab_pin.sym} 2540 1510 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2940 1510 0 0 {name=M164 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 1480 0 1 {name=l205 lab=drain_out}
C {lab_pin.sym} 2920 1510 0 0 {name=l206 lab=cascode_gate}
C {lab_pin.sym} 2960 1540 0 1 {name=l207 lab=ipad}
C {lab_pin.sym} 2960 1510 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1810 0 0 {name=M125 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1780 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} -20 1810 0 0 {name=l210 lab=itc}
C {lab_pin.sym} 20 1840 0 1 {name=l211 lab=drain_out}
C {lab_pin.sym} 20 1810 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 1810 0 0 {name=M165 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1780 0 1 {name=l213 lab=drain_out}
C {lab_pin.sym} 400 1810 0 0 {name=l214 lab=cascode_gate}
C {lab_pin.sym} 440 1840 0 1 {name=l215 lab=ipad}
C {lab_pin.sym} 440 1810 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 1810 0 0 {name=M126 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1780 0 1 {name=l217 lab=vdd}
C {lab_pin.sym} 820 1810 0 0 {name=l218 lab=itc}
C {lab_pin.sym} 860 1840 0 1 {name=l219 lab=drain_out}
C {lab_pin.sym} 860 1810 0 1 {name=l220 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1810 0 0 {name=M166 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1780 0 1 {name=l221 lab=drain_out}
C {lab_pin.sym} 1240 1810 0 0 {name=l222 lab=cascode_gate}
C {lab_pin.sym} 1280 1840 0 1 {name=l223 lab=ipad}
C {lab_pin.sym} 1280 1810 0 1 {name=l224 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1810 0 0 {name=M127 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1780 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 1660 1810 0 0 {name=l226 lab=itc}
C {lab_pin.sym} 1700 1840 0 1 {name=l227 lab=drain_out}
C {lab_pin.sym} 1700 1810 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1810 0 0 {name=M167 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1780 0 1 {name=l229 lab=drain_out}
C {lab_pin.sym} 2080 1810 0 0 {name=l230 lab=cascode_gate}
C {lab_pin.sym} 2120 1840 0 1 {name=l231 lab=ipad}
C {lab_pin.sym} 2120 1810 0 1 {name=l232 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2520 1810 0 0 {name=M128 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 1780 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 2500 1810 0 0 {name=l234 lab=itc}
C {lab_pin.sym} 2540 1840 0 1 {name=l235 lab=drain_out}
C {lab_pin.sym} 2540 1810 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2940 1810 0 0 {name=M168 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 1780 0 1 {name=l237 lab=drain_out}
C {lab_pin.sym} 2920 1810 0 0 {name=l238 lab=cascode_gate}
C {lab_pin.sym} 2960 1840 0 1 {name=l239 lab=ipad}
C {lab_pin.sym} 2960 1810 0 1 {name=l240 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2110 0 0 {name=M129 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2080 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} -20 2110 0 0 {name=l242 lab=itc}
C {lab_pin.sym} 20 2140 0 1 {name=l243 lab=drain_out}
C {lab_pin.sym} 20 2110 0 1 {name=l244 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 2110 0 0 {name=M169 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2080 0 1 {name=l245 lab=drain_out}
C {lab_pin.sym} 400 2110 0 0 {name=l246 lab=cascode_gate}
C {lab_pin.sym} 440 2140 0 1 {name=l247 lab=ipad}
C {lab_pin.sym} 440 2110 0 1 {name=l248 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 2110 0 0 {name=M130 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2080 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 820 2110 0 0 {name=l250 lab=itc}
C {lab_pin.sym} 860 2140 0 1 {name=l251 lab=drain_out}
C {lab_pin.sym} 860 2110 0 1 {name=l252 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2110 0 0 {name=M170 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2080 0 1 {name=l253 lab=drain_out}
C {lab_pin.sym} 1240 2110 0 0 {name=l254 lab=cascode_gate}
C {lab_pin.sym} 1280 2140 0 1 {name=l255 lab=ipad}
C {lab_pin.sym} 1280 2110 0 1 {name=l256 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2110 0 0 {name=M131 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2080 0 1 {name=l257 lab=vdd}
C {lab_pin.sym} 1660 2110 0 0 {name=l258 lab=itc}
C {lab_pin.sym} 1700 2140 0 1 {name=l259 lab=drain_out}
C {lab_pin.sym} 1700 2110 0 1 {name=l260 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2110 0 0 {name=M171 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2080 0 1 {name=l261 lab=drain_out}
C {lab_pin.sym} 2080 2110 0 0 {name=l262 lab=cascode_gate}
C {lab_pin.sym} 2120 2140 0 1 {name=l263 lab=ipad}
C {lab_pin.sym} 2120 2110 0 1 {name=l264 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2520 2110 0 0 {name=M132 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 2080 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 2500 2110 0 0 {name=l266 lab=itc}
C {lab_pin.sym} 2540 2140 0 1 {name=l267 lab=drain_out}
C {lab_pin.sym} 2540 2110 0 1 {name=l268 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2940 2110 0 0 {name=M172 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 2080 0 1 {name=l269 lab=drain_out}
C {lab_pin.sym} 2920 2110 0 0 {name=l270 lab=cascode_gate}
C {lab_pin.sym} 2960 2140 0 1 {name=l271 lab=ipad}
C {lab_pin.sym} 2960 2110 0 1 {name=l272 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2410 0 0 {name=M133 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2380 0 1 {name=l273 lab=vdd}
C {lab_pin.sym} -20 2410 0 0 {name=l274 lab=itc}
C {lab_pin.sym} 20 2440 0 1 {name=l275 lab=drain_out}
C {lab_pin.sym} 20 2410 0 1 {name=l276 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 2410 0 0 {name=M173 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2380 0 1 {name=l277 lab=drain_out}
C {lab_pin.sym} 400 2410 0 0 {name=l278 lab=cascode_gate}
C {lab_pin.sym} 440 2440 0 1 {name=l279 lab=ipad}
C {lab_pin.sym} 440 2410 0 1 {name=l280 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 2410 0 0 {name=M134 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2380 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 820 2410 0 0 {name=l282 lab=itc}
C {lab_pin.sym} 860 2440 0 1 {name=l283 lab=drain_out}
C {lab_pin.sym} 860 2410 0 1 {name=l284 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2410 0 0 {name=M174 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2380 0 1 {name=l285 lab=drain_out}
C {lab_pin.sym} 1240 2410 0 0 {name=l286 lab=cascode_gate}
C {lab_pin.sym} 1280 2440 0 1 {name=l287 lab=ipad}
C {lab_pin.sym} 1280 2410 0 1 {name=l288 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2410 0 0 {name=M135 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2380 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 1660 2410 0 0 {name=l290 lab=itc}
C {lab_pin.sym} 1700 2440 0 1 {name=l291 lab=drain_out}
C {lab_pin.sym} 1700 2410 0 1 {name=l292 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2410 0 0 {name=M175 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2380 0 1 {name=l293 lab=drain_out}
C {lab_pin.sym} 2080 2410 0 0 {name=l294 lab=cascode_gate}
C {lab_pin.sym} 2120 2440 0 1 {name=l295 lab=ipad}
C {lab_pin.sym} 2120 2410 0 1 {name=l296 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2520 2410 0 0 {name=M136 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 2380 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 2500 2410 0 0 {name=l298 lab=itc}
C {lab_pin.sym} 2540 2440 0 1 {name=l299 lab=drain_out}
C {lab_pin.sym} 2540 2410 0 1 {name=l300 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2940 2410 0 0 {name=M176 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 2380 0 1 {name=l301 lab=drain_out}
C {lab_pin.sym} 2920 2410 0 0 {name=l302 lab=cascode_gate}
C {lab_pin.sym} 2960 2440 0 1 {name=l303 lab=ipad}
C {lab_pin.sym} 2960 2410 0 1 {name=l304 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2710 0 0 {name=M137 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2680 0 1 {name=l305 lab=vdd}
C {lab_pin.sym} -20 2710 0 0 {name=l306 lab=itc}
C {lab_pin.sym} 20 2740 0 1 {name=l307 lab=drain_out}
C {lab_pin.sym} 20 2710 0 1 {name=l308 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 2710 0 0 {name=M177 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2680 0 1 {name=l309 lab=drain_out}
C {lab_pin.sym} 400 2710 0 0 {name=l310 lab=cascode_gate}
C {lab_pin.sym} 440 2740 0 1 {name=l311 lab=ipad}
C {lab_pin.sym} 440 2710 0 1 {name=l312 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 2710 0 0 {name=M138 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2680 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 820 2710 0 0 {name=l314 lab=itc}
C {lab_pin.sym} 860 2740 0 1 {name=l315 lab=drain_out}
C {lab_pin.sym} 860 2710 0 1 {name=l316 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2710 0 0 {name=M178 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2680 0 1 {name=l317 lab=drain_out}
C {lab_pin.sym} 1240 2710 0 0 {name=l318 lab=cascode_gate}
C {lab_pin.sym} 1280 2740 0 1 {name=l319 lab=ipad}
C {lab_pin.sym} 1280 2710 0 1 {name=l320 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2710 0 0 {name=M139 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2680 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 1660 2710 0 0 {name=l322 lab=itc}
C {lab_pin.sym} 1700 2740 0 1 {name=l323 lab=drain_out}
C {lab_pin.sym} 1700 2710 0 1 {name=l324 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2710 0 0 {name=M179 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 2680 0 1 {name=l325 lab=drain_out}
C {lab_pin.sym} 2080 2710 0 0 {name=l326 lab=cascode_gate}
C {lab_pin.sym} 2120 2740 0 1 {name=l327 lab=ipad}
C {lab_pin.sym} 2120 2710 0 1 {name=l328 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2520 2710 0 0 {name=M140 W=50 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 2680 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 2500 2710 0 0 {name=l330 lab=itc}
C {lab_pin.sym} 2540 2740 0 1 {name=l331 lab=drain_out}
C {lab_pin.sym} 2540 2710 0 1 {name=l332 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2940 2710 0 0 {name=M180 W=4 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2960 2680 0 1 {name=l333 lab=drain_out}
C {lab_pin.sym} 2920 2710 0 0 {name=l334 lab=cascode_gate}
C {lab_pin.sym} 2960 2740 0 1 {name=l335 lab=ipad}
C {lab_pin.sym} 2960 2710 0 1 {name=l336 lab=vdd}
T {CASCODE BIAS} -100 3070 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3180 0 0 {name=M43 W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3150 0 1 {name=l337 lab=vdd}
C {lab_pin.sym} -20 3180 0 0 {name=l338 lab=itm}
C {lab_pin.sym} 20 3210 0 1 {name=l339 lab=bias_mid}
C {lab_pin.sym} 20 3180 0 1 {name=l340 lab=vdd}
T {longest bin, pair sets mirror VSD 0.15 V} 40 3130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3180 0 0 {name=M44 W=0.5 L=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3150 0 1 {name=l341 lab=bias_mid}
C {lab_pin.sym} 400 3180 0 0 {name=l342 lab=itm}
C {lab_pin.sym} 440 3210 0 1 {name=l343 lab=itm}
C {lab_pin.sym} 440 3180 0 1 {name=l344 lab=vdd}
T {same as M43} 460 3130 0 0 0.2 0.2 {}
T {TEST ENABLE} -100 3540 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3650 0 0 {name=M45 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3620 0 1 {name=l345 lab=vdd}
C {lab_pin.sym} -20 3650 0 0 {name=l346 lab=test}
C {lab_pin.sym} 20 3680 0 1 {name=l347 lab=itc}
C {lab_pin.sym} 20 3650 0 1 {name=l348 lab=vdd}
T {minimum, holds mirror gates at vdd} 40 3600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3650 0 0 {name=M46 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 3620 0 1 {name=l349 lab=vdd}
C {lab_pin.sym} 400 3650 0 0 {name=l350 lab=test}
C {lab_pin.sym} 440 3680 0 1 {name=l351 lab=cascode_gate}
C {lab_pin.sym} 440 3650 0 1 {name=l352 lab=vdd}
T {minimum, holds cascode gates at vdd} 460 3600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3650 0 0 {name=M47 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3620 0 1 {name=l353 lab=itm}
C {lab_pin.sym} 820 3650 0 0 {name=l354 lab=test}
C {lab_pin.sym} 860 3680 0 1 {name=l355 lab=cascode_gate}
C {lab_pin.sym} 860 3650 0 1 {name=l356 lab=vss}
T {minimum, no DC current} 880 3600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 3650 0 0 {name=M48 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 3620 0 1 {name=l357 lab=itm}
C {lab_pin.sym} 1240 3650 0 0 {name=l358 lab=tb}
C {lab_pin.sym} 1280 3680 0 1 {name=l359 lab=cascode_gate}
C {lab_pin.sym} 1280 3650 0 1 {name=l360 lab=vdd}
T {minimum, no DC current} 1300 3600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3650 0 0 {name=M49 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3620 0 1 {name=l361 lab=vcas}
C {lab_pin.sym} 1660 3650 0 0 {name=l362 lab=test}
C {lab_pin.sym} 1700 3680 0 1 {name=l363 lab=vtc}
C {lab_pin.sym} 1700 3650 0 1 {name=l364 lab=vss}
T {minimum, 20 fF load, low leakage} 1720 3600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3650 0 0 {name=M50 W=0.42 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 3620 0 1 {name=l365 lab=vcas}
C {lab_pin.sym} 2080 3650 0 0 {name=l366 lab=tb}
C {lab_pin.sym} 2120 3680 0 1 {name=l367 lab=vtc}
C {lab_pin.sym} 2120 3650 0 1 {name=l368 lab=vdd}
T {minimum, passes vcas close to vdd} 2140 3600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2520 3650 0 0 {name=M51 W=0.42 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2540 3620 0 1 {name=l369 lab=vtc}
C {lab_pin.sym} 2500 3650 0 0 {name=l370 lab=tb}
C {lab_pin.sym} 2540 3680 0 1 {name=l371 lab=vss}
C {lab_pin.sym} 2540 3650 0 1 {name=l372 lab=vss}
T {long to limit vcas leakage} 2560 3600 0 0 0.2 0.2 {}
