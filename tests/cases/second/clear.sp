* dfrtp_4 clear arc: RESET_B falling takes Q low, timed with meas
.lib {models} {section}
{subckts}
.temp {temperature}
.option noinit

vsupply vpwr 0 {vdd}
vdut vdut 0 {vdd}

* CLK on the strongest rung captures 1 and falls again
vsource_clk source_clk 0 pwl({clock})
xfirst_clk source_clk 0 0 vpwr vpwr middle_clk sky130_fd_sc_hd__inv_16
xsecond_clk middle_clk 0 0 vpwr vpwr clk sky130_fd_sc_hd__inv_16

* D held high on the strongest rung
vsource_d source_d 0 {vdd}
xfirst_d source_d 0 0 vpwr vpwr middle_d sky130_fd_sc_hd__inv_16
xsecond_d middle_d 0 0 vpwr vpwr d sky130_fd_sc_hd__inv_16

* RESET_B through its calibrated rung, whose second stage is the rung and shaping capacitor
* or a PWL copy of the recorded edge
vsource_reset_b source_reset_b 0 pwl({reset})
xfirst_reset_b source_reset_b 0 0 vpwr vpwr middle_reset_b {rung}
{second_stage}

xdut clk d reset_b 0 0 vdut vdut q sky130_fd_sc_hd__dfrtp_4
{load}

.tran {tran}
.meas tran q_before find v(q) at={before}
.meas tran reset_middle when v(reset_b)={input_level} fall=1
.meas tran output_middle when v(q)={output_level} fall=1 td={before}
.meas tran output_upper when v(q)={upper} fall=1 td={before}
.meas tran output_lower when v(q)={lower} fall=1 td={before}
.end
