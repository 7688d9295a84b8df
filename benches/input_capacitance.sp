* anvil-window bench: input capacitance of {cell} pin {pin}, charge over swing from an ideal ramp
{models}{subckts}
.temp {temperature}
.option {options}
vsupply vpwr 0 {vdd}
vsource_{pin} {pin} 0 pwl({pwl})
xdut {dut_ports} {cell}
.save {saves}
{analysis}
.end
