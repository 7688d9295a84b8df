* dfxtp_2 clock-to-Q with CLK driven by a PWL copy of the calibrated pin edge
.lib {models} {section}
{subckts}
.temp {temperature}
.option noinit

vsupply vpwr 0 {vdd}
vdut vdut 0 {vdd}

* CLK straight from the recorded shape, so the driver's output impedance is gone
vclk clk 0 pwl({clock})

* D through the strongest rung, as in the bench
vsource_d source_d 0 pwl({data})
xfirst_d source_d 0 0 vpwr vpwr middle_d sky130_fd_sc_hd__inv_16
xsecond_d middle_d 0 0 vpwr vpwr d sky130_fd_sc_hd__inv_16

xdut clk d 0 0 vdut vdut q sky130_fd_sc_hd__dfxtp_2
{load}

.tran {tran}
.meas tran clock_middle when v(clk)={clock_level} rise=2
.meas tran output_middle when v(q)={output_level} rise=1 td={after}
.meas tran output_lower when v(q)={lower} rise=1 td={after}
.meas tran output_upper when v(q)={upper} rise=1 td={after}
.end
