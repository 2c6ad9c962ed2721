import os
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(BENCHES, ".."))
sys.path.insert(0, BENCHES)

from kirb import measure, trim
from kirb.session import SessionError
from offset import CHECK_PERIODS, CODE_PERIODS, START_PERIODS, Bench, BenchError, write_deck

CODES = range(-trim.CODE_LIMIT, trim.CODE_LIMIT + 1)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    bench = Bench(write_deck(folder, "dac", "kirb trim dac transfer, input shorted"))

    # one transient from -15 up to +15, then the last code again to check that the readings had settled
    bench.start(vdd, temp, START_PERIODS + CODE_PERIODS * (len(CODES) - 1) + CHECK_PERIODS)
    offsets = []
    for code in CODES:
        periods = START_PERIODS if code == CODES[0] else CODE_PERIODS
        offsets.append(measure.input_offset_mv(bench.advance(code, periods)))
    check = measure.input_offset_mv(bench.advance(CODES[-1], CHECK_PERIODS)) - offsets[-1]

    np.savetxt(os.path.join(folder, "dac.txt"), np.column_stack([list(CODES), offsets]),
               fmt=["%d", "%.6f"], header="code offset_mv")

    steps = np.diff(offsets)
    zero = offsets[CODES.index(0)]
    print(f"dac_step_min_mv = {steps.min():.6g}")
    print(f"dac_step_max_mv = {steps.max():.6g}")
    # each span as a magnitude, as the offset command prints it
    print(f"dac_span_neg_mv = {zero - offsets[0]:.6g}")
    print(f"dac_span_pos_mv = {offsets[-1] - zero:.6g}")
    print(f"dac_zero_mv = {zero:.6g}")
    print(f"dac_check_uv = {1e3 * check:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SessionError, measure.MeasureError) as error:
        raise SystemExit(f"dac: {error}")
