"""Span predicted from the block benches at each corner, before the converter runs."""
import argparse
import sys

from corlex.figures import read_bench

INTEGRATE_CLOCKS = 128


def predict_span(idiff_2n_na, idiff_2u_na, i_d_na):
    """code = 128 (1 + I_wlr / I_D), with I_wlr the WLR's difference current at the log pair's levels."""
    if i_d_na <= 0:
        raise ValueError("I_D must be positive")
    return INTEGRATE_CLOCKS * (idiff_2u_na - idiff_2n_na) / i_d_na


def scale_spread(spans, reference="tt"):
    """Largest departure of a corner's span from the reference corner's, as a fraction."""
    return max(abs(span / spans[reference] - 1.0) for span in spans.values())


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the spec folder of a signoff sim run of wlr and startup")
    parser.add_argument("--corners", default="tt,slow_cold,slow_hot,fast_hot")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    if "tt" not in corners:
        raise ValueError("the spread is taken against tt, so tt must be among the corners")
    spans = {}
    for corner in corners:
        wlr = read_bench(args.folder, "wlr", corner)
        startup = read_bench(args.folder, "startup", corner)
        spans[corner] = predict_span(wlr["idiff_na_2n"], wlr["idiff_na_2u"], startup["id_na"])
        print(f"predicted_span_codes_{corner} = {spans[corner]:.1f}")
    print(f"scale_spread_pct = {100 * scale_spread(spans):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
