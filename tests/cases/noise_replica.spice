* The bias cell of the committed sizing with the replica bias of DR-17: M12 the diode of vbr, M13 from vbr into
* vbn, the legs M10 and M11 from vbr, the replica M15 with the finger of M1 and the diode M16 on vbp with that of
* M12, every body on its rail, in the form that xschem writes, for the noise bench tests
.subckt vco_bias VCTRL vbp vbn VDD VSS
*.PININFO VCTRL:I vbp:O vbn:O VDD:B VSS:B
XM12 vbr vbr VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=64 nf=64 ad=9.28 as=9.57 pd=82.56 ps=85.14 nrd=0.00453125
+ nrs=0.00453125 sa=0 sb=0 sd=0 mult=1 m=1
XM13 vbn vbr VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=64 nf=64 ad=9.28 as=9.57 pd=82.56 ps=85.14 nrd=0.00453125
+ nrs=0.00453125 sa=0 sb=0 sd=0 mult=1 m=1
XM14 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0
+ sb=0 sd=0 mult=1 m=1
XM16 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=64 nf=64 ad=9.28 as=9.57 pd=82.56 ps=85.14 nrd=0.00453125
+ nrs=0.00453125 sa=0 sb=0 sd=0 mult=1 m=1
XM15 vbp vbn VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0
+ sb=0 sd=0 mult=1 m=1
XM10_1 vbr VDD m10_1 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_2 m10_1 VDD m10_2 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_3 m10_2 VDD m10_3 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_4 m10_3 VDD m10_4 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_5 m10_4 VDD m10_5 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_6 m10_5 VDD m10_6 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_7 m10_6 VDD m10_7 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_8 m10_7 VDD m10_8 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_9 m10_8 VDD m10_9 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_10 m10_9 VDD m10_10 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_11 m10_10 VDD m10_11 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_12 m10_11 VDD m10_12 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_13 m10_12 VDD m10_13 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_14 m10_13 VDD m10_14 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_15 m10_14 VDD m10_15 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_16 m10_15 VDD m10_16 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_17 m10_16 VDD m10_17 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_18 m10_17 VDD m10_18 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_19 m10_18 VDD m10_19 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_20 m10_19 VDD m10_20 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_21 m10_20 VDD m10_21 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_22 m10_21 VDD m10_22 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_23 m10_22 VDD m10_23 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_24 m10_23 VDD m10_24 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_25 m10_24 VDD m10_25 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_26 m10_25 VDD m10_26 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_27 m10_26 VDD m10_27 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_28 m10_27 VDD m10_28 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_29 m10_28 VDD m10_29 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_30 m10_29 VDD m10_30 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_31 m10_30 VDD m10_31 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_32 m10_31 VDD m10_32 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_33 m10_32 VDD m10_33 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_34 m10_33 VDD m10_34 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_35 m10_34 VDD m10_35 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_36 m10_35 VDD m10_36 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_37 m10_36 VDD m10_37 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_38 m10_37 VDD m10_38 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_39 m10_38 VDD m10_39 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_40 m10_39 VDD m10_40 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_41 m10_40 VDD m10_41 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_42 m10_41 VDD m10_42 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_43 m10_42 VDD m10_43 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_44 m10_43 VDD m10_44 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_45 m10_44 VDD m10_45 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_46 m10_45 VDD m10_46 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_47 m10_46 VDD m10_47 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM10_48 m10_47 VDD VSS VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM11_1 vbr VCTRL m11_1 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM11_2 m11_1 VCTRL m11_2 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM11_3 m11_2 VCTRL m11_3 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM11_4 m11_3 VCTRL m11_4 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM11_5 m11_4 VCTRL m11_5 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM11_6 m11_5 VCTRL m11_6 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM11_7 m11_6 VCTRL m11_7 VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
XM11_8 m11_7 VCTRL VSS VSS sky130_fd_pr__nfet_01v8 L=5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476
+ nrs=0.690476 sa=0 sb=0 sd=0 mult=1 m=1
.ends
