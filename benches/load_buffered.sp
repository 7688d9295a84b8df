* load of {pin}: a kit buf_1 input and the rest of the load as a capacitor
xload_{pin} {pin} 0 0 vpwr vpwr far_{pin} sky130_fd_sc_hd__buf_1
cload_{pin} {pin} 0 {load}
