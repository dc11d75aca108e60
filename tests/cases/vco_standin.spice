* Stand-in for the vco block
* OUT is high while sin(phase) exceeds sin(18 deg), which gives a duty cycle of 40 %.
* The frequency is standin_f0 (1 + 2 VCTRL - 2.5 VCTRL^2), greatest at VCTRL = 0.4 V and lower at 0.6 V than there.
* The block takes VDD^2 / 6 Mohm from the supply and VCTRL^2 / 100 Mohm from the control input.
* OUT stays low until standin_delay.
.param standin_f0=100e3 standin_delay=0
.subckt vco VDD VSS VCTRL OUT
Rsupply VDD VSS 6e6
Rcontrol VCTRL VSS 100e6
Bring OUT VSS V = v(VDD, VSS) * u(time - {standin_delay}) * (0.5 + 0.5 * tanh(40 * (sin(2 * pi * {standin_f0} * (1 + 2 * v(VCTRL, VSS) - 2.5 * v(VCTRL, VSS) * v(VCTRL, VSS)) * time) - 0.309017)))
.ends
