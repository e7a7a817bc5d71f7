* Bank start

* Each bank starts at its share of the centre tone in steady state, for the
* filter and centre benches, which set amplitude and include this after it.
* The start's scale, phase and offset were fitted to the banks of the extracted
* filter after 20 periods of the tone at f_LO alone at tt and slow_lowrc, and
* shifted from the schematic filter's fits after 60 periods at slow and fast.
.param start_scale = 0.39
.param start_offset = -0.002
.param start_phase = {flo < 150e6 ? (vdd < 1.7 ? 0.26 : (vdd > 1.9 ? 0.07 : 0.13)) : (vdd < 1.7 ? 0.77 : (vdd > 1.9 ? 0.36 : 0.42))}

* banks
.ic v(bb0) = {start_offset + start_scale * amplitude * cos(start_phase + 0 * 0.7853981634)}
.ic v(bb1) = {start_offset + start_scale * amplitude * cos(start_phase + 1 * 0.7853981634)}
.ic v(bb2) = {start_offset + start_scale * amplitude * cos(start_phase + 2 * 0.7853981634)}
.ic v(bb3) = {start_offset + start_scale * amplitude * cos(start_phase + 3 * 0.7853981634)}
.ic v(bb4) = {start_offset + start_scale * amplitude * cos(start_phase + 4 * 0.7853981634)}
.ic v(bb5) = {start_offset + start_scale * amplitude * cos(start_phase + 5 * 0.7853981634)}
.ic v(bb6) = {start_offset + start_scale * amplitude * cos(start_phase + 6 * 0.7853981634)}
.ic v(bb7) = {start_offset + start_scale * amplitude * cos(start_phase + 7 * 0.7853981634)}
