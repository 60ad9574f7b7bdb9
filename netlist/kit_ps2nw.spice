* The kit's n-well-to-substrate diode, which sky130A's combined model library leaves out, wrapped as a
* subcircuit of the same name like the library's other devices. Its corner files scale only the junction
* capacitance (0.85 to 0.98); the leakage does not depend on them.
.param sky130_fd_pr__model__parasitic__diode_ps2nw__ajunction_mult = 1.0
.param sky130_fd_pr__model__parasitic__diode_ps2nw__pjunction_mult = 1.0
.include $PDK_ROOT/sky130A/libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice

.subckt sky130_fd_pr__model__parasitic__diode_ps2nw a c area=1 pj=1
d1 a c sky130_fd_pr__model__parasitic__diode_ps2nw area={area} pj={pj}
.ends
