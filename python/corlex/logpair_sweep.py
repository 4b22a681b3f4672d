"""Geometry sweep of the PMOS log diode: writes the deck and judges its figures."""
import argparse
import itertools
import math
import sys

from corlex import figures as bench_figures

SEGMENT_LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 1.0, 2.0]
SEGMENT_COUNTS = [1, 2, 4, 8]
WIDTHS_UM = [2.0, 5.0, 10.0, 20.0, 40.0, 80.0]
CURRENTS = {"2n": 2e-9, "20n": 20e-9, "63n": 63e-9, "200n": 200e-9, "2u": 2e-6}
MIN_AREA_UM2 = 30.0
BOLTZMANN_OVER_Q = 8.617333e-5


def geometry_name(length, count, width):
    return f"l{length:g}_n{count}_w{width:g}".replace(".", "p")


def geometries():
    for length, count, width in itertools.product(SEGMENT_LENGTHS_UM, SEGMENT_COUNTS, WIDTHS_UM):
        if length * count * width >= MIN_AREA_UM2:
            yield length, count, width


def write_deck(stream):
    lines = ["PMOS log diode geometry sweep", ".option reltol=1e-5", "vdd vdda 0 {vdd}"]
    for length, count, width in geometries():
        name = geometry_name(length, count, width)
        for label, current in CURRENTS.items():
            node = f"{name}_{label}"
            upper = "vdda"
            for segment in range(count):
                lower = node if segment == count - 1 else f"{node}_s{segment}"
                lines.append(f"xm_{node}_{segment} {lower} {node} {upper} vdda sg13_lv_pmos w={width}u l={length}u ng=1 m=1")
                upper = lower
            lines.append(f"i_{node} {node} 0 {current:g}")
    lines += [".control", "set num_threads=1", "op"]
    for length, count, width in geometries():
        name = geometry_name(length, count, width)
        for label in CURRENTS:
            node = f"{name}_{label}"
            lines.append(f"let vsg_{node} = v(vdda) - v({node})")
            lines.append(f'echo "vsg_{node} = $&vsg_{node}"')
    lines += [".endc", ".end"]
    stream.write("\n".join(lines) + "\n")


def parse_figures(text):
    return bench_figures.parse_figures(text, prefix="vsg_")


def diode_figures(vsg, temp_c):
    """Slope factor, span in units of phiT and end errors of one geometry at one corner."""
    phit = BOLTZMANN_OVER_Q * (temp_c + 273.15)
    n_p = (vsg["200n"] - vsg["20n"]) / (phit * math.log(10.0))
    line = lambda current: vsg["63n"] + n_p * phit * math.log(CURRENTS[current] / CURRENTS["63n"])
    span = vsg["2u"] - vsg["2n"]
    return {
        "n_p": n_p,
        "span_phit": span / phit,
        "err_2n_mv": 1e3 * (vsg["2n"] - line("2n")),
        "err_2u_mv": 1e3 * (vsg["2u"] - line("2u")),
        "vsd_2n_phit": vsg["2n"] / phit,
    }


def span_spread(per_corner):
    """Largest departure of the diode swing from its tt value over the corners, as a fraction."""
    reference = per_corner["tt"]["span_phit"]
    return max(abs(item["span_phit"] / reference - 1.0) for item in per_corner.values())


def main(argv=None):
    parser = argparse.ArgumentParser()
    sub = parser.add_subparsers(dest="command", required=True)
    sub.add_parser("deck")
    judge = sub.add_parser("judge")
    judge.add_argument("logs", nargs="+", help="CORNER:TEMP:run.log")
    args = parser.parse_args(argv)
    if args.command == "deck":
        write_deck(sys.stdout)
        return 0
    per_corner = {}
    for item in args.logs:
        corner, temp, path = item.split(":", 2)
        with open(path) as handle:
            figures = parse_figures(handle.read())
        per_corner[corner] = (float(temp), figures)
    rows = []
    for length, count, width in geometries():
        name = geometry_name(length, count, width)
        result = {}
        for corner, (temp, figures) in per_corner.items():
            vsg = {label: figures[f"vsg_{name}_{label}"] for label in CURRENTS}
            result[corner] = diode_figures(vsg, temp)
        spread = span_spread(result)
        low_vsd = min(item["vsd_2n_phit"] for item in result.values())
        rows.append((spread, name, result, low_vsd))
    rows.sort(key=lambda row: row[0])
    corners = list(per_corner)
    print("geometry | span spread % | " + " | ".join(f"{c} n_p, span/phiT, err 2n mV, err 2u mV, Vsd 2n/phiT" for c in corners))
    for spread, name, result, low_vsd in rows:
        cells = [f"{r['n_p']:.3f}, {r['span_phit']:.1f}, {r['err_2n_mv']:+.1f}, {r['err_2u_mv']:+.1f}, {r['vsd_2n_phit']:.1f}"
                 for r in (result[c] for c in corners)]
        print(f"{name} | {100 * spread:.1f} | " + " | ".join(cells))
    return 0


if __name__ == "__main__":
    sys.exit(main())
