import os
import statistics
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from kirb import deck, measure, trim
from kirb.session import Session, SessionError

TRIM_TEMP = 27.0
TRIM_VDD = 1.8
PERIOD = 200e-9
READ_AT = 195e-9
PROBE_CODE = 15

# periods before each reading
START_PERIODS = 12
PROBE_PERIODS = 6
CODE_PERIODS = 7
CHECK_PERIODS = 4

# from +15 to -15 only the sign bit changes and every DAC current stays on, so the output settles
# within the first period, where a change of the DAC's current takes about six. The trim code that
# follows settles from -15 as it would from +15.
FLIP_PERIODS = 3

# a reading is the median over the last p2 ends, because the solver leaves single-period errors
# of up to 30 uV at the output
READ_PERIODS = 3

# a reading is refused while the common mode still recovers, with this limit well above the 0.3 mV
# jitter between periods
CM_DRIFT_V = 1e-3

# A clocked stage's output common mode is held to the specification's 25 mV from vcmo (startup_cm), not the
# 20 mV that the held-p2 testbenches allow. The DAC's current at code +15 or -15 raises it by about 9 mV, which
# took a mismatch sample from 11.6 to 20.5 mV.
CM_LIMIT_V = 0.025


class BenchError(RuntimeError):
    pass


def write_deck(folder, name="offset", title="kirb offset, one mismatch sample"):
    return deck.write(folder, name, title, f".include {os.path.join(ROOT, 'benches', 'offset.cir')}\n")


class Bench:
    def __init__(self, deck):
        self.spice = Session()
        self.spice.command("set num_threads=1")
        self.spice.load(deck)

    def start(self, vdd, temp, periods):
        """Prepare a new transient of the given length at this supply and temperature."""
        self.spice.command("delete all")
        self.spice.command("destroy all")
        self.spice.command(f"alterparam vdd={vdd}")
        self.spice.command("reset")
        self.spice.command(f"option temp={temp}")
        self.vdd = vdd
        self.periods = periods
        self.elapsed = 0
        self.code = None

    def apply(self, code):
        word = trim.encode(code)
        for bit in range(5):
            level = self.vdd if (word >> bit) & 1 else 0.0
            self.spice.command(f"alter vt{bit} dc={level}")
        self.code = code

    def advance(self, code, periods):
        """Hold the code for the given periods, then read the differential output over the last p2 phases."""
        if self.elapsed + periods > self.periods:
            raise BenchError(f"{self.elapsed} + {periods} periods exceed the transient's {self.periods}")
        if code != self.code:
            self.apply(code)

        end = self.elapsed + periods
        if end < self.periods:
            self.spice.command(f"stop when time = {end * PERIOD:.6e}")
        if self.elapsed == 0:
            self.spice.command(f"tran 0.1n {self.periods * PERIOD:.6e} 0 1n")
        else:
            self.spice.command("resume")
        self.elapsed = end

        t = self.spice.vector("time")
        if abs(t[-1] - end * PERIOD) > 1e-12:
            raise BenchError(f"transient ended at {t[-1]:.6e} s, expected {end * PERIOD:.6e} s")
        return self.reading(t)

    def reading(self, t):
        vop = self.spice.vector("v(voutp)")
        von = self.spice.vector("v(voutn)")
        vcmo = self.spice.vector("v(xdut.vcmo)")

        differential = []
        errors = []
        for period in range(self.elapsed - READ_PERIODS + 1, self.elapsed + 1):
            when = (period - 1) * PERIOD + READ_AT
            levels = [measure.value_at(t, v, when) for v in (vop, von, vcmo)]
            errors.append(measure.check_p2_operating_point(*levels, self.vdd, tol=CM_LIMIT_V))
            differential.append(levels[0] - levels[1])

        drift = errors[-1] - errors[-2]
        if abs(drift) > CM_DRIFT_V:
            raise BenchError(f"output common mode moved {drift * 1e3:+.2f} mV in the period before the "
                             f"reading at code {self.code} (limit {CM_DRIFT_V * 1e3:.1f} mV)")
        return statistics.median(differential)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    bench = Bench(write_deck(folder))

    readings = {}

    def read_output(code):
        periods = PROBE_PERIODS if readings else START_PERIODS
        readings[code] = bench.advance(code, periods)
        return f"{readings[code]:.9e}"

    bench.start(TRIM_VDD, TRIM_TEMP, START_PERIODS + PROBE_PERIODS + FLIP_PERIODS + CODE_PERIODS + CHECK_PERIODS)
    code = trim.trim(read_output, probe_code=PROBE_CODE)
    untrimmed = readings[0]

    # sign half of the DAC, read after the routine's two readings and before its code
    negative = bench.advance(-PROBE_CODE, FLIP_PERIODS)

    trimmed = bench.advance(code, CODE_PERIODS)
    agreement = [bench.advance(code, CHECK_PERIODS) - trimmed]

    # the corner's own supply and temperature need a new transient, the trim's reuse the last one
    if (vdd, temp) == (TRIM_VDD, TRIM_TEMP):
        corner = trimmed
    else:
        bench.start(vdd, temp, START_PERIODS + CHECK_PERIODS)
        corner = bench.advance(code, START_PERIODS)
        agreement.append(bench.advance(code, CHECK_PERIODS) - corner)

    print(f"untrimmed_mv = {abs(measure.input_offset_mv(untrimmed)):.6g}")
    print(f"trimmed_mv = {abs(measure.input_offset_mv(trimmed)):.6g}")
    print(f"corner_mv = {abs(measure.input_offset_mv(corner)):.6g}")
    print(f"untrimmed_signed_mv = {measure.input_offset_mv(untrimmed):.6g}")
    print(f"trimmed_signed_mv = {measure.input_offset_mv(trimmed):.6g}")
    print(f"corner_signed_mv = {measure.input_offset_mv(corner):.6g}")
    print(f"code = {code}")

    # dac_step_mv is the step that the routine trims with, from codes 0 and +15
    span_pos = measure.input_offset_mv(readings[PROBE_CODE] - untrimmed)
    span_neg = measure.input_offset_mv(untrimmed - negative)
    step = measure.input_offset_mv(trim.dac_step(untrimmed, readings[PROBE_CODE], PROBE_CODE))
    print(f"dac_step_mv = {step:.6g}")
    print(f"dac_step_pos_mv = {span_pos / PROBE_CODE:.6g}")
    print(f"dac_step_neg_mv = {span_neg / PROBE_CODE:.6g}")
    print(f"dac_span_pos_mv = {span_pos:.6g}")
    print(f"dac_span_neg_mv = {span_neg:.6g}")
    print(f"dac_span_mv = {min(span_pos, span_neg):.6g}")
    print(f"settle_check_uv = {max(abs(measure.input_offset_mv(difference)) for difference in agreement) * 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SessionError, measure.MeasureError, trim.TrimError) as error:
        raise SystemExit(f"offset: {error}")
