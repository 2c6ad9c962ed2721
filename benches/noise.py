import math
import os
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from kirb import deck, measure, netlist

GAIN = 4.0
CAP_FREQUENCY = 1e5
PLATE_PAIRS = (("topp", "botp"), ("topn", "botn"), ("topp", "voutp"), ("topn", "voutn"))

NOISE_CONTROL = """
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
echo "op_voutp = $&v(voutp)"
echo "op_voutn = $&v(voutn)"
echo "op_vcmo = $&v(vcmo)"
echo "op_topp = $&v(topp)"
echo "op_topn = $&v(topn)"
echo "op_vcmi = $&v(vcmi)"
noise v(voutp, voutn) vsrcp dec 20 1e3 1e9
setplot noise1
wrdata noise.txt onoise_spectrum
.endc
"""

# run 1 drives charge into the top plates, run 2 drives the bottom plates
CAP_CONTROL = f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter @itopp[acmag] = 1
alter @itopn[acmag] = 1
alter @itopn[acphase] = 180
ac dec 5 {CAP_FREQUENCY} {10 * CAP_FREQUENCY}
let vtop1 = v(topp) - v(topn)
alter @itopp[acmag] = 0
alter @itopn[acmag] = 0
alter @vsrcp[acmag] = 1
alter @vsrcn[acmag] = 1
alter @vsrcn[acphase] = 180
ac dec 5 {CAP_FREQUENCY} {10 * CAP_FREQUENCY}
let vtop2 = v(topp) - v(topn)
let vbottom2 = v(vinp) - v(vinn)
wrdata caps.txt ac1.vtop1 vtop2 vbottom2
.endc
"""


def run_deck(folder, name, title, circuit, control):
    with open(os.path.join(ROOT, "benches", circuit)) as source:
        body = source.read()
    return deck.run(folder, name, title, body, control, sparse=True)


def top_plate_capacitance(folder, name="caps.txt"):
    data = measure.read_wrdata(os.path.join(folder, name))
    f, vtop1, vtop2, vbottom2 = measure.require(data, "frequency", "ac1.vtop1", "vtop2", "vbottom2")
    omega = 2 * math.pi * f[0]
    # a differential current of +-1 A gives 2 / (j omega C) across the two top plates
    ctop = -2 / (omega * vtop1[0].imag)
    cs = ctop * abs(vtop2[0] / vbottom2[0])
    return ctop, cs


def main():
    folder = os.environ["SIGNOFF_DIR"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    noise_log = run_deck(folder, "noise", "kirb noise, p2 held", "p2hold.cir", NOISE_CONTROL)
    vop, von, vcmo, vip, vin, vcmi = measure.read_values(
        noise_log, "op_voutp", "op_voutn", "op_vcmo", "op_topp", "op_topn", "op_vcmi")
    output_error = measure.check_p2_operating_point(vop, von, vcmo, vdd)
    input_error = measure.check_p2_input(vip, vin, vcmi)

    run_deck(folder, "caps", "kirb top-plate capacitance, p1e open", "captop.cir", CAP_CONTROL)
    ctop, cs = top_plate_capacitance(folder)
    cf = cs / 4

    # the same capacitances without the extracted wiring between each sampling unit's plates, for the bound
    with open(os.environ["SIGNOFF_NETLIST"]) as source:
        lines, removed = netlist.drop_couplings(source.read().splitlines(), "kirb_sampler", PLATE_PAIRS)
    bound_netlist = os.path.join(folder, "netlist_plates.spice")
    with open(bound_netlist, "w") as target:
        target.write("\n".join(lines) + "\n")
    with open(os.path.join(ROOT, "benches", "captop.cir")) as source:
        deck.run(folder, "caps_bound", "kirb top-plate capacitance without plate wiring", source.read(),
                 CAP_CONTROL.replace("caps.txt", "caps_bound.txt"), sparse=True, netlist=bound_netlist)
    ctop_bound, cs_bound = top_plate_capacitance(folder, "caps_bound.txt")

    data = measure.read_wrdata(os.path.join(folder, "noise.txt"))
    f, onoise = measure.require(data, "frequency", "onoise_spectrum")
    try:
        total, amplifier, ktc = measure.input_noise_uv(f, onoise, GAIN, temp, cs, cf, ctop - cs - cf)
        bound, _, ktc_bound = measure.input_noise_uv(f, onoise, GAIN, temp, cs_bound, cs_bound / 4,
                                                     ctop_bound - 1.25 * cs_bound)
    except measure.MeasureError as refusal:
        raise SystemExit(f"noise refused: {refusal}")

    print(f"op_cm_mv = {1e3 * output_error:.6g}")
    print(f"op_incm_mv = {1e3 * input_error:.6g}")
    print(f"ctop_pf = {1e12 * ctop:.6g}")
    print(f"cs_pf = {1e12 * cs:.6g}")
    print(f"amplifier_uv = {amplifier:.6g}")
    print(f"ktc_uv = {ktc:.6g}")
    print(f"input_uv = {total:.6g}")
    print(f"plate_wiring_ff = {1e15 * removed:.6g}")
    print(f"ktc_bound_uv = {ktc_bound:.6g}")
    print(f"input_bound_uv = {bound:.6g}")


if __name__ == "__main__":
    main()
