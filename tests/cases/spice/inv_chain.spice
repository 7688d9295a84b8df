* sky130_fd_sc_hd__inv_1 chain driven by a PWL ramp
.lib {models} tt
.include {cells}

.subckt chain in out vpwr vgnd
x1 in vgnd vgnd vpwr vpwr n1 sky130_fd_sc_hd__inv_1
x2 n1 vgnd vgnd vpwr vpwr n2 sky130_fd_sc_hd__inv_1
x3 n2 vgnd vgnd vpwr vpwr n3 sky130_fd_sc_hd__inv_1
x4 n3 vgnd vgnd vpwr vpwr out sky130_fd_sc_hd__inv_1
.ends

vdut vpwr 0 1.8
vgnd vgnd 0 0
vin in 0 pwl 0 0 100p 0 150p 1.8 1n 1.8 1.05n 0
xdut in out vpwr vgnd chain
cload out 0 5f
{analysis}
.end
