* copy on {pin}: the Liberty's driver waveform from ideal sources in series, straight onto the DUT pin
{sources}ecopy_{pin} {pin} 0 source_{pin} 0 1
cshape_{pin} {pin} 0 {shaping}
