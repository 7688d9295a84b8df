* anvil-window bench: {cell} at {corner}, every input through its own kit driver, every output loaded
* Filled in by anvil-window (src/bench/deck.rs); the blocks come from driver.sp and the load files.
{models}{subckts}
.temp {temperature}
.option {options}

* driver and DUT supplies: the DUT's own source carries only its current
vsupply vpwr 0 {vdd}
vdut vdut 0 {vdd}

{drivers}
xdut {dut_ports} {cell}

{loads}
.save {saves}
{analysis}
.end
