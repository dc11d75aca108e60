* The five-stage ring of wiring_small.spice with the replica bias, whose vbr lies inside the bias cell under its flat
* name xbias_vbr
.subckt vco VDD VSS VCTRL OUT
X0 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.25
X1 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29
+ w=1 l=0.25
X2 n3 n2 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.25
X3 n4 n3 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.25
X4 n5 n4 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.25
X5 n1 n5 VSS vbn sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.25
X6 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.25
X7 OUT n5 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.25
* wiring
Cw0 n1 VSS 2.5e-14
Cw1 n1 n2 1.2e-15
Cw2 n2 VDD 0.44f
Cw3 n3 VSS
+ 3.1e-14
Cw4 n4 VSS 2e-14
Cw5 n5 VSS 2.6e-14
Cw6 n5 OUT 1.5e-16
Cw7 vbp VDD 35f
Cw8 vbn VSS 1.05e-14
Cw9 OUT VSS 1.25e-15
Cw10 VDD VSS 4.8e-13
Cw11 n1 xstage1_sp 2f
Cw12 n5 xstage1_sp 1f
Cw13 xstage2_sp VDD 3f
Cw14 n3 xstage3_sn 0.5f
Cw15 n1 n3 0.25f
Cw16 xbias_vbr VDD 12f
Cw17 vbp xbias_vbr 0.3f
* the diode M12 on vbr, M13 from vbr into vbn and the replica M15 from vbn into vbp
X8 xbias_vbr xbias_vbr VDD VDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.25
X9 vbn xbias_vbr VDD VDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.25
X10 vbp vbn VSS vbn sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.25
* stage devices on the inner nodes
X11 n1 n5 xstage1_sp VDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.25
X21 n1 n5 xstage1_sn VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.25
X12 n2 n1 xstage2_sp VDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.25
X22 n2 n1 xstage2_sn VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.25
X13 n3 n2 xstage3_sp VDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.25
X23 n3 n2 xstage3_sn VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.25
X14 n4 n3 xstage4_sp VDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.25
X24 n4 n3 xstage4_sn VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.25
X15 n5 n4 xstage5_sp VDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.25
X25 n5 n4 xstage5_sn VSS sky130_fd_pr__nfet_01v8 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.25
R0 VCTRL vbp 10
.ends vco
.end
