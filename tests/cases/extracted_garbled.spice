* A device line cut short
.subckt cell VDD VSS IN OUT
X0 VDD IN OUT VDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 w=1
.ends cell
