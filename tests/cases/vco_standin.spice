* Stand-in for the vco block
* OUT is high while sin(phase) exceeds sin(18 deg), which gives a duty cycle of 40 %.
* The frequency is standin_f0 (1 + 2 VCTRL - 2.5 VCTRL^2), greatest at VCTRL = 0.4 V and lower at 0.6 V than there.
* The block takes VDD^2 / 6 Mohm from the supply and VCTRL^2 / 100 Mohm from the control input.
* OUT stays low until standin_delay.
* Ring node n1 is high while sin(phase) exceeds 0. Node n2 is its inverse, and rises standin_rise of a period after
* n1 falls and falls standin_fall of a period after n1 rises, so the delay ratio of n2 is standin_rise / standin_fall.
.param standin_f0=100e3 standin_delay=0 standin_rise=0.12 standin_fall=0.08
.subckt vco VDD VSS VCTRL OUT
Rsupply VDD VSS 6e6
Rcontrol VCTRL VSS 100e6
Bring OUT VSS V = v(VDD, VSS) * u(time - {standin_delay}) * (0.5 + 0.5 * tanh(40 * (sin(2 * pi * {standin_f0} * (1 + 2 * v(VCTRL, VSS) - 2.5 * v(VCTRL, VSS) * v(VCTRL, VSS)) * time) - 0.309017)))
Bnode1 n1 VSS V = v(VDD, VSS) * u(time - {standin_delay}) * (0.5 + 0.5 * tanh(40 * sin(2 * pi * {standin_f0} * (1 + 2 * v(VCTRL, VSS) - 2.5 * v(VCTRL, VSS) * v(VCTRL, VSS)) * time)))
Bnode2 n2 VSS V = v(VDD, VSS) * u(time - {standin_delay}) * (0.5 + 0.5 * tanh(-40 * (sin(2 * pi * {standin_f0} * (1 + 2 * v(VCTRL, VSS) - 2.5 * v(VCTRL, VSS) * v(VCTRL, VSS)) * time - pi * ({standin_rise} + {standin_fall})) + sin(pi * ({standin_rise} - {standin_fall})))))
.ends
