import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from kirb import measure
from ds_post import PERIOD, edge, run_file, vdd


def main():
    data = measure.read_wrdata(run_file("clocks.txt"))
    t, clk2, p1, p1b, p1e, p2, p2b = measure.require(
        data, "time", "v(clk2)", "v(p1)", "v(p1b)", "v(p1e)", "v(p2)", "v(p2b)")
    half = vdd() / 2
    start = PERIOD
    end = start + PERIOD

    # p1 ends, the nfet gates falling and the pfet gate rising
    p1e_fall = edge(t, p1e, half, False, start + 50e-9, end, "p1e")
    p1_fall = edge(t, p1, half, False, start + 50e-9, end, "p1")
    p1b_rise = edge(t, p1b, half, True, start + 50e-9, end, "p1b")

    # p2
    clk2_rise = edge(t, clk2, half, True, start + 50e-9, end, "clk2")
    p2_rise = edge(t, p2, half, True, start + 50e-9, end, "p2")
    p2b_fall = edge(t, p2b, half, False, start + 50e-9, end, "p2b")
    p2_fall = edge(t, p2, half, False, end - 10e-9, end + 20e-9, "p2")
    p2b_rise = edge(t, p2b, half, True, end - 10e-9, end + 20e-9, "p2b")

    # next p1
    p1e_rise = edge(t, p1e, half, True, end - 10e-9, end + 20e-9, "p1e")
    p1_rise = edge(t, p1, half, True, end - 10e-9, end + 20e-9, "p1")
    p1b_fall = edge(t, p1b, half, False, end - 10e-9, end + 20e-9, "p1b")

    p1_off = max(p1_fall, p1b_rise)
    p2_on = min(p2_rise, p2b_fall)
    p2_off = max(p2_fall, p2b_rise)
    p1_on = min(p1e_rise, p1_rise, p1b_fall)

    print(f"p1e_lead_ns = {1e9 * (p1_fall - p1e_fall):.6g}")
    print(f"p1e_lead_p1b_ns = {1e9 * (p1b_rise - p1e_fall):.6g}")
    print(f"gap_p1_p2_ns = {1e9 * (p2_on - p1_off):.6g}")
    print(f"gap_p2_p1_ns = {1e9 * (p1_on - p2_off):.6g}")
    print(f"clk2_p2_ns = {1e9 * (p2_rise - clk2_rise):.6g}")
    print(f"clk2_p2b_ns = {1e9 * (p2b_fall - clk2_rise):.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        raise SystemExit(f"clocks: {error}")
