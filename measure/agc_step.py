"""AGC settling and overshoot after 40 dB input steps, from the bench's two step pairs."""

import numpy as np

from envelope import level
from tone import amplitude
from waves import MeasureError, main, read_table, read_values, run_folder, value

# run folder of the pair, step time, end of the level, rms input of the level, louder than before;
# as in benches/agc_step.sp and benches/agc_step.py
STEPS = [("pair1", 30e-3, 90e-3, 5e-9, True), ("pair1", 90e-3, 150e-3, 50e-12, False),
         ("pair2", 30e-3, 90e-3, 100e-9, True), ("pair2", 90e-3, 150e-3, 1e-9, False)]


def figures():
    found, settles, overshoots, runs = {}, [], [], {}
    for number, (pair, step, end, rms, louder) in enumerate(STEPS, start=1):
        if pair not in runs:
            folder = run_folder() / pair
            runs[pair] = (read_table("agc_step.txt", folder), value(read_values("cf.txt", folder), "cf_qmax_hz", f"{pair}/cf.txt"))
        table, frequency = runs[pair]
        time, source, output = table.scale, table["i(vin)"], table["i(vout)"]
        given = amplitude(time, source, frequency, end - 8 / frequency, 8) / np.sqrt(2)
        if abs(20 * np.log10(given / rms)) > 0.5:
            raise MeasureError(f"level {number} has {given:.4g} A rms in, not {rms:.4g} A: the deck and STEPS differ")
        settle, past, final = level(time, source, output, frequency, step, end, louder, label=f"level {number}")
        found[f"settle_{number}_ms"], found[f"overshoot_{number}_db"], found[f"final_{number}_db"] = 1e3 * settle, past, final
        settles.append(1e3 * settle)
        overshoots.append(past)
    return {"settle_ms": max(settles), "overshoot_db": max(overshoots)} | found


if __name__ == "__main__":
    main(figures)
