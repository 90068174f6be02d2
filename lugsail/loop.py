"""Loop gain and phase margin of a loop broken by a Middlebrook probe, from two small-signal runs.

A circuit holds, at each break, a 0 V source 'vbrk{k} LOAD DRIVE dc 0 ac {av_k}' and a current source
'ibrk{k} 0 DRIVE dc 0 ac {ai_k}' into the driving node (the DC point is kept). For a differential loop
there are two breaks, driven in opposite phase. Run 1 drives the voltage sources, run 2 the current
sources; the loop gain follows measure.middlebrook_loop_gain.
"""

from lugsail import measure, ngspice


def loop_gain(corner, circuit, name, breaks, fstart=1e3, fstop=1e9, points=40, settle=None):
    """(freq, T) for a circuit with the breaks [(drive, load, sign), ...] written into its text.

    circuit is a deck body that uses {av0}, {ai0}, {av1}, {ai1}, ... for the AC magnitudes (replaced
    as text, so other braces such as {vdd} stay for ngspice). With settle (seconds), the operating
    point is where a transient of that length settles (ngspice's optran), not the first DC solution
    found, which in a circuit with several can be an unstable one.
    """
    if settle is None:
        point = ["op"]
    elif settle > 0:
        point = [f"optran 0 0 0 {settle / 600:g} {settle:g} 0"]
    else:
        raise measure.MeasureError(f"{name}: settling time {settle!r} s, expected more than 0")
    results = []
    for run in ("v", "i"):
        magnitudes = {}
        for k, (_, _, sign) in enumerate(breaks):
            magnitudes[f"av{k}"] = sign * (1.0 / len(breaks)) if run == "v" else 0.0
            magnitudes[f"ai{k}"] = sign * (1.0 / len(breaks)) if run == "i" else 0.0
        body = circuit
        for key, value in magnitudes.items():
            body = body.replace("{" + key + "}", f"{value:g}")
        drive = " - ".join(f"v({d})" for d, _, _ in breaks)
        load = " - ".join(f"v({l})" for _, l, _ in breaks)
        probe = " - ".join(f"i(vbrk{k})" for k in range(len(breaks)))
        deck = "\n".join([f"* {name} loop, {run} injection", body, ngspice.OPTIONS,
                          ".control", *point, f"ac dec {points} {fstart:g} {fstop:g}",
                          f"let vd = {drive}", f"let vl = {load}", f"let ip = -({probe})",
                          f"wrdata {name}_{run}.txt vd vl ip", ".endc", ".end"])
        ngspice.run(deck, corner.folder, f"{name}_{run}")
        freq, vectors = measure.read_wrdata(corner.folder / f"{name}_{run}.txt", 3, complex_values=True)
        results.append((freq, vectors))
    (freq, (v_drive, v_load, _)), (_, (_, _, i_probe)) = results
    return freq, measure.middlebrook_loop_gain(v_drive, v_load, i_probe)


def margin(corner, circuit, name, breaks, **sweep):
    """(phase margin in degrees, unity-gain frequency in Hz) of the broken loop."""
    freq, gain = loop_gain(corner, circuit, name, breaks, **sweep)
    return measure.phase_margin(freq, gain)
