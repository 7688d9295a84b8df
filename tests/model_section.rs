// The model section given in place in a deck simulates bit for bit as `.lib FILE SECTION` does
mod common;

use anvil_window::spice::{Full, Session, Tran};

#[test]
fn section_in_place_matches_lib_line() {
    let setup = common::setup("model-section");
    let ctx = &setup.context;
    let subckts = format!("{}{}", ctx.kit.subckt("sky130_fd_sc_hd__inv_1").unwrap(), ctx.kit.subckt("sky130_fd_sc_hd__dfxtp_2").unwrap());
    let circuit = format!(
        "{subckts}.temp 25\nvpwr vpwr 0 1.8\nvclk clk 0 pwl 0 0 0.5n 0 0.55n 1.8 1.5n 1.8 1.55n 0\nvd d 0 pwl 0 0 0.2n 0 0.25n 1.8\nxin clk 0 0 vpwr vpwr clkb sky130_fd_sc_hd__inv_1\nxdut clkb d 0 0 vpwr vpwr q sky130_fd_sc_hd__dfxtp_2\ncq q 0 5f\n.end\n"
    );
    let lib_line = format!(".lib {} {}\n", ctx.kit.models().display(), ctx.corner.process);
    assert!(!ctx.model_section.contains(".lib "), "{}", ctx.model_section);
    let tran = Tran { step: 1e-12, stop: 3e-9, max_step: 5e-12, coarse: None };
    let watch = vec!["v(q)".to_string(), "v(clkb)".to_string()];
    let mut traces = Vec::new();
    for (worker, models) in [(0, lib_line), (1, ctx.model_section.clone())] {
        let mut session = Session::open(worker, &setup.scratch.join("run")).unwrap();
        session.load(&format!("* model section check\n{models}{circuit}")).unwrap_or_else(|error| panic!("{error:#}"));
        traces.push(session.transient(&tran, &watch, &mut Full, 100_000).unwrap_or_else(|error| panic!("{error:#}")));
    }
    let (lib, in_place) = (&traces[0], &traces[1]);
    assert!(lib.time.len() > 100);
    assert_eq!(lib.time, in_place.time);
    for name in &watch {
        assert_eq!(lib.series(name).unwrap(), in_place.series(name).unwrap(), "{name}");
    }
    // clkb rises at 1.5 ns and captures D = 1
    assert!(lib.value_at("v(q)", 2.9e-9).unwrap() > 1.7);
}
