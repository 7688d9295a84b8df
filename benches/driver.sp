* driver of {pin}: ideal 5 ps ramp into two kit inverters, shaping capacitor on the DUT pin
vsource_{pin} source_{pin} 0 pwl({pwl})
xfirst_{pin} source_{pin} 0 0 vpwr vpwr middle_{pin} {rung}
xsecond_{pin} middle_{pin} 0 0 vpwr vpwr {pin} {rung}
cshape_{pin} {pin} 0 {shaping}
