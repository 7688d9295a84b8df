// The DUT's netlist as the benches draw it.
use crate::kit::Kit;
use anyhow::Result;

/// The cell's `.subckt` from the kit's SPICE netlist, as text.
pub fn dut_subckt(kit: &Kit, cell: &str) -> Result<String> {
    kit.subckt(cell)
}
