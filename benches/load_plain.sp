* load of {pin}: a plain capacitor, for loads below the buf_1 input capacitance
cload_{pin} {pin} 0 {load}
