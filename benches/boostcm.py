import os
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)

from kirb import deck, measure, netlist

# each boost amplifier's common-mode loop closes through cmy, the diode that sets its sources (boostn) or sinks
# (boostp); the probe moves those gates behind a series source, so the loop passes through it once
AMPLIFIERS = ("boostn", "boostp")


def probe_points(lines):
    """Subcircuit, net and the ngspice names of probe node and source for each amplifier."""
    # the extracted core is flat, with the amplifiers' nets named after their instances, and the schematic
    # instantiates kirb_boostn and kirb_boostp
    schematic = not any("xboostn_cmy" in line.split() for line in lines)
    points = {}
    for amplifier in AMPLIFIERS:
        if schematic:
            points[amplifier] = (f"kirb_{amplifier}", "cmy", f"tian{amplifier}",
                                 f"xota.x{amplifier}.cmy", f"v.xota.x{amplifier}.vtian{amplifier}",
                                 f"i.xota.x{amplifier}.itian{amplifier}")
        else:
            points[amplifier] = ("kirb_ota", f"x{amplifier}_cmy", f"tian{amplifier}",
                                 f"xota.x{amplifier}_cmy", f"v.xota.vtian{amplifier}",
                                 f"i.xota.itian{amplifier}")
    return points


def control(points):
    lines = [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "op",
    ]
    for node in ("voutp", "voutn", "vcmo", "topp", "topn", "vcmi"):
        name = "op_" + node
        lines.append(f'echo "{name} = $&v({node})"')

    plot = 1
    for amplifier in AMPLIFIERS:
        _, _, _, node, source, current = points[amplifier]
        lines += [
            f"alter @{source}[acmag] = 1",
            "ac dec 20 1 1e10",
            f"let vx1 = v({node})",
            f"let ix1 = i({source})",
            f"alter @{source}[acmag] = 0",
            f"alter @{current}[acmag] = 1",
            "ac dec 20 1 1e10",
            f"let vx2 = v({node})",
            f"let ix2 = i({source})",
            f"alter @{current}[acmag] = 0",
            f"wrdata loop_{amplifier}_cm.txt ac{plot}.vx1 ac{plot}.ix1 vx2 ix2",
        ]
        plot += 2
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def margin(folder, amplifier, first_plot):
    data = measure.read_wrdata(os.path.join(folder, f"loop_{amplifier}_cm.txt"))
    f, vx1, ix1, vx2, ix2 = measure.require(
        data, "frequency", f"ac{first_plot}.vx1", f"ac{first_plot}.ix1", "vx2", "ix2")
    return measure.phase_margin(f, measure.tian_loop_gain(vx1, ix1, vx2, ix2))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    with open(os.environ["SIGNOFF_NETLIST"]) as source:
        lines = source.read().splitlines()
    points = probe_points(lines)
    for amplifier in AMPLIFIERS:
        subckt, net, probe = points[amplifier][:3]
        lines = netlist.break_at_gates(lines, subckt, net, probe)
    probed = os.path.join(folder, "cells_probed.spice")
    with open(probed, "w") as target:
        target.write("\n".join(lines) + "\n")

    with open(os.path.join(ROOT, "benches", "p2hold.cir")) as source:
        body = source.read()
    log = deck.run(folder, "boostcm", "kirb boost common-mode loops, tian probes with p2 held", body,
                   control(points), netlist=probed)

    vop, von, vcmo, vip, vin, vcmi = measure.read_values(
        log, "op_voutp", "op_voutn", "op_vcmo", "op_topp", "op_topn", "op_vcmi")
    output_error = measure.check_p2_operating_point(vop, von, vcmo, vdd)
    input_error = measure.check_p2_input(vip, vin, vcmi)

    results = {}
    for index, amplifier in enumerate(AMPLIFIERS):
        try:
            results[amplifier] = margin(folder, amplifier, 2 * index + 1)
        except measure.MeasureError as error:
            raise SystemExit(f"{amplifier} common-mode loop: {error}")

    print(f"op_cm_mv = {1e3 * output_error:.6g}")
    print(f"op_incm_mv = {1e3 * input_error:.6g}")
    for amplifier in AMPLIFIERS:
        pm, ugf = results[amplifier]
        print(f"{amplifier}_cm_pm_deg = {pm:.6g}")
        print(f"{amplifier}_cm_ugf_mhz = {ugf / 1e6:.6g}")
    print(f"boost_cm_pm_deg = {min(pm for pm, _ in results.values()):.6g}")


if __name__ == "__main__":
    main()
