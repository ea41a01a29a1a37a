* Tone plan of the transient loop-gain benches
* A deck sets centre, volt_amp, curr_amp, start, and the whole periods s1 to s5 left to
* settle and m1 to m5 measured at each tone. The tones run back to back from start, five
* by voltage injection (v1 to v5) and then five by current injection (c1 to c5).

* tones from a third to three times the centre
.param f1 = {centre / 3}
.param f2 = {centre / sqrt(3)}
.param f3 = {centre}
.param f4 = {centre * sqrt(3)}
.param f5 = {centre * 3}

* tone starts
.param v1 = {start}
.param v2 = {v1 + (s1 + m1) / f1}
.param v3 = {v2 + (s2 + m2) / f2}
.param v4 = {v3 + (s3 + m3) / f3}
.param v5 = {v4 + (s4 + m4) / f4}
.param c1 = {v5 + (s5 + m5) / f5}
.param c2 = {c1 + (s1 + m1) / f1}
.param c3 = {c2 + (s2 + m2) / f2}
.param c4 = {c3 + (s3 + m3) / f3}
.param c5 = {c4 + (s4 + m4) / f4}
.param stop = {c5 + (s5 + m5) / f5}

* one sine from begin to end, whole periods, so that it starts and stops at zero
.func tone(begin, end, freq) {(time >= begin && time < end) ? sin(2 * pi * freq * (time - begin)) : 0}

* the plan for the .control section; 25 steps a period at the top tone, and the run ends
* 1 us late because tran rounds its stop time to 6 digits
.csparam f1 = {f1} f2 = {f2} f3 = {f3} f4 = {f4} f5 = {f5}
.csparam v1 = {v1} v2 = {v2} v3 = {v3} v4 = {v4} v5 = {v5}
.csparam c1 = {c1} c2 = {c2} c3 = {c3} c4 = {c4} c5 = {c5} stop = {stop}
.csparam w1 = {s1 / f1} w2 = {s2 / f2} w3 = {s3 / f3} w4 = {s4 / f4} w5 = {s5 / f5}
.csparam volt_amp = {volt_amp} curr_amp = {curr_amp}
.csparam tmax = {1 / (f5 * 25)} tend = {stop + 1u}
