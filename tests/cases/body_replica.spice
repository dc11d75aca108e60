* A DTMOS cell with the replica bias: the diode M12 on vbr, M13 from vbr into vbn, the DTMOS M14, M1 and M15 on vbn,
* and the diode M16 on vbp, for the body bench tests
.subckt vco_dtmos VDD VSS VCTRL OUT
X0 xbias_vbr xbias_vbr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 mult=64 m=64
X1 vbn xbias_vbr VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 mult=64 m=64
X2 VSS vbn vbn vbn sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=1 m=1
X3 sn vbn VSS vbn sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=1 m=1
X4 OUT sn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 mult=1 m=1
X5 vbp vbn VSS vbn sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=1 m=1
X6 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 mult=64 m=64
C1 vbn VSS 1f
.ends
