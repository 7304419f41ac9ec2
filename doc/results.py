"""Writes the datasheet's result tables from the run folders that signoff leaves under RUNS/spec."""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z]\w*) = (-?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)\s*$")
DECLINED = re.compile(r"^[a-z]\w*: \S", re.MULTILINE)
POINT = re.compile(r"^(?P<corner>[a-z]\w*?)(?:_amp_mv_(?P<amp>[\d.]+))?(?:_ripple_mv_(?P<ripple>[\d.]+))?"
                   r"(?:_offset_ns_(?P<offset>[\d.]+))?(?:_ppm_(?P<ppm>[\d.]+))?(?:_sample_(?P<sample>\d+))?$")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot_low", "ff_passives_high", "ss_passives_low", "ss_hot_lowres",
           "ss_cold_high")

BENCHES = {
    "lna_gain": ("gain_min_db", "gain_4g_db"),
    "lna_s11": ("s11_max_db", "s11_4g_db"),
    "lna_noise": ("nf_max_db", "nf_4g_db"),
    "lna_stability": ("mu_min",),
    "startup": ("settle_us",),
    "pulse_peak": ("peak_ns", "window_ps", "height_mv"),
    "decode": ("bit_errors", "eye_mv", "offset_mv", "dout_delay_ns", "power_mw"),
    "decode_long": ("bit_errors", "eye_mv", "dout_delay_ns", "power_mw"),
    "detector_noise": ("sigma_uv", "noise_to_threshold", "det_sigma_uv", "bb_input_uv", "bb_gain_20mhz", "bb_headroom_mv"),
    "sensitivity_estimate": ("sensitivity_mv", "sigma_mv", "comparator_noise_mv", "offset_mv", "zero_margin_sigma",
                             "decided_4mv_mv", "decided_to_edge_4mv"),
    "bb_stability": ("overshoot_pct", "bw_mhz", "rise_ps"),
    "comparator_delay": ("delay_1mv_ns", "delay_100uv_ns"),
    "model": ("sensitivity_mv", "detector_error_db", "noise_mv", "model_noise_mv", "cmp_aperture", "decided_to_edge_4mv"),
    "block_power": ("total_mw", "lna_mw", "squarer_mw", "bbamp_mw", "comparator_mw", "bias_mw", "clkphase_mw", "split_error_pct"),
    "supply_rejection": ("vdd_peak_vv", "vdd_peak_mhz", "vdd_1mhz_vv", "vdd_10mhz_vv", "vdd_100mhz_vv", "vdd_1ghz_vv",
                         "vddd_peak_vv"),
    "readiness": ("ready_us", "error_2us_mv", "settled_mv"),
    "readiness_decode": ("bit_errors", "eye_mv", "power_mw"),
    "clkphase_sweep": ("delay0_ns", "range_ns", "step_max_ns", "step_min_ns", "high_min_ns", "power_max_mw",
                       "power_code0_mw"),
    "clkphase_steps": ("runts", "extra_edges", "high_min_ns", "low_min_ns", "codes_visited"),
    "sync": ("slots_to_lock", "bit_errors", "eye_mv", "locked_code", "latency_cycles", "power_mw"),
    "sync_long": ("slots_to_lock", "bit_errors", "eye_mv", "locked_code", "latency_cycles", "power_mw"),
    "rx_sync_tb": ("failures", "cases", "worst_lock_slots"),
    "logic": ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns", "drc_violations",
              "cells", "area_um2", "power_mw"),
}


class ResultError(Exception):
    pass


def figures(folder):
    """Every 'name = number' line that the deck and its post script, or a command bench, printed."""
    found = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                if match := FIGURE.match(line):
                    found[match[1]] = float(match[2])
    return found


def declined(folder):
    """A post script that said why it gave no figure. Only a mismatch sample may stand in its table so, counted
    as a point without one, because its row is listed open."""
    path = folder / "post.log"
    return path.is_file() and DECLINED.search(path.read_text(errors="replace")) is not None


def collect(runs, bench):
    """{(corner, amp, sample): figures} of one bench, over every run folder given."""
    points = {}
    for root in runs:
        for folder in sorted((Path(root) / "spec" / bench).glob("*")):
            match = POINT.match(folder.name)
            if not folder.is_dir() or not match:
                continue
            amp = f"{match['amp']} mV" if match["amp"] else ""
            if match["ripple"]:
                amp += f" with {match['ripple']} mV of ripple"
            if match["offset"]:
                amp += f", pulses {match['offset']} ns after CLK"
            if match["ppm"]:
                amp += f", {match['ppm']} ppm slow"
            key = (match["corner"], amp, int(match["sample"] or 0))
            found = figures(folder)
            missing = [name for name in BENCHES[bench] if name not in found and name != "dout_delay_ns"]
            if missing and key[2] > 0 and declined(folder):
                found = {}
            elif missing:
                raise ResultError(f"{folder}: no {', '.join(missing)}")
            points[key] = found
    return points


def span(values):
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def rows(points, names):
    """One row a corner and amplitude; mismatch samples fold into one row of ranges."""
    order = {corner: index for index, corner in enumerate(CORNERS)}
    groups = {}
    for (corner, amp, sample), found in points.items():
        groups.setdefault((corner, amp, sample > 0), []).append(found)
    lines = []
    for corner, amp, mismatch in sorted(groups, key=lambda key: (order.get(key[0], len(order)), key[0], key[1], key[2])):
        members = groups[corner, amp, mismatch]
        label = corner + (f", {amp}" if amp else "") + (f", {len(members)} mismatch samples" if mismatch else "")
        without = sum(1 for found in members if not found)
        if without:
            label += f", {without} without a figure"
        cells = []
        for name in names:
            values = [found[name] for found in members if name in found]
            cells.append(span(values) if values else "none")
        lines.append([label, *cells])
    return lines


def table(title, names, lines):
    width = 2 + len(names)
    text = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [["Point", *names], *lines]:
        text.append(f"   * - {row[0]}")
        text.extend(f"     - {cell}" for cell in row[1:])
    if any(len(row) + 1 != width for row in lines):
        raise ResultError(f"{title}: a row has the wrong width")
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="folders that hold a spec/ folder of runs")
    parser.add_argument("--benches", default=",".join(BENCHES), help="the benches to tabulate, with commas between them")
    args = parser.parse_args(argv)
    parts = [".. generated by doc/results.py (make datasheet) from the runs in " + " and ".join(args.runs), ""]
    try:
        for bench in args.benches.split(","):
            if bench not in BENCHES:
                raise ResultError(f"no bench {bench}")
            names = BENCHES[bench]
            points = collect(args.runs, bench)
            if not points:
                raise ResultError(f"no runs of {bench} under {', '.join(args.runs)}")
            parts.append(table(bench, names, rows(points, names)))
    except ResultError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    print("\n".join(parts))
    return 0


if __name__ == "__main__":
    sys.exit(main())
