* One stage of each kind of device of the block with the replica bias, M1, M14 and M15 DTMOS, for the branch split tests
.subckt vco VDD VSS VCTRL OUT
X1 xbias_vbr xbias_vbr VDD VDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.163125 ps=1.45125 w=1 l=0.25 mult=4 m=4
X2 VDD xbias_vbr vbn VDD sky130_fd_pr__pfet_01v8 ad=0.163125 pd=1.45125 as=0.145 ps=1.29 w=1 l=0.25 mult=4 m=4
X3 vbn vbn VSS vbn sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2 mult=1 m=1
X4 xbias_vbr VDD xbias_m10_1 VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.0609 ps=0.71 w=0.42 l=5 mult=1 m=1
X5 xbias_m10_1 VDD VSS VSS sky130_fd_pr__nfet_01v8 ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=5 mult=1 m=1
X6 xbias_vbr VCTRL VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=5 mult=1 m=1
X7 xstage1_sp vbp VDD VDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.163125 ps=1.45125 w=1 l=0.25 mult=4 m=4
X8 xstage1_sp n5 n1 VDD sky130_fd_pr__pfet_01v8 ad=0.163125 pd=1.45125 as=0.145 ps=1.29 w=1 l=0.25 mult=6 m=6
X9 n1 n5 xstage1_sn VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5 mult=1 m=1
X10 xstage1_sn vbn VSS vbn sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2 mult=1 m=1
X11 xbuffer_mid n5 VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 mult=1 m=1
X12 xbuffer_mid n5 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5 mult=1 m=1
X13 OUT xbuffer_mid VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15 mult=1 m=1
X14 OUT xbuffer_mid VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5 mult=1 m=1
X15 VSS n5 VSS VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2 mult=1 m=1
X16 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.163125 ps=1.45125 w=1 l=0.25 mult=4 m=4
X17 vbp vbn VSS vbn sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=2 mult=1 m=1
C1 n1 VSS 1.5f
C2 VDD vbp 0.5f
C3 VCTRL xbias_vbr 0.2f
.ends
