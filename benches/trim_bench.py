#!/usr/bin/env python3
"""Trim procedure on transistors with +1.5 and -1.5 LSB of skew at the STOP source."""

import os
import re
import resource
import string
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.waveform import read_wrdata, rising_crossings  # noqa: E402
from model import trim  # noqa: E402

PERIOD_NS = 4.0
LSB_NS = trim.LSB_PS / 1000
FIRST_EDGE_NS = 1.0
WARMUP_PERIODS = 3
HIT_HIGH_NS = 2.5
SAMPLE_AFTER_NS = 1.0
NEIGHBOUR_PHASES = (8.0,)
CODE_CHANGE_NS = 3.0
VCTRL_LOCK = 0.711
SKEWS_LSB = {"plus": 1.5, "minus": -1.5}
FAILED = 1e6


class BenchError(RuntimeError):
    pass


def pwl(times):
    points = ["0 0"]
    for time in times:
        points.append(f"{time - 0.05:.4f}n 0 {time + 0.05:.4f}n 1.8 "
                      f"{time + HIT_HIGH_NS - 0.05:.4f}n 1.8 {time + HIT_HIGH_NS + 0.05:.4f}n 0")
    return " ".join(points)


def trim_drive(steps):
    """Buffered trim pins; steps is a list of (time_ns, code), the first at time 0."""
    lines = []
    for bit in range(4):
        level = (steps[0][1] >> bit) & 1
        points = [f"0 {'{vdd}' if level else '0'}"]
        for time, code in steps[1:]:
            new = (code >> bit) & 1
            if new != level:
                old_text, new_text = ("{vdd}" if level else "0"), ("{vdd}" if new else "0")
                points.append(f"{time:.4f}n {old_text} {time + 0.1:.4f}n {new_text}")
                level = new
        lines.append(f"vcode{bit} code{bit} 0 pwl({' '.join(points)})")
        lines.append(f"xtrimbuf{bit} code{bit} 0 0 vddd vddd trim{bit} sky130_fd_sc_hd__buf_1")
    return "\n".join(lines)


def tap_loads():
    lines = []
    for tap in range(17):
        lines.append(f"* wire estimate\ncs{tap} s{tap} 0 5f")
        lines.append(f"* wire estimate\ncd{tap} d{tap} 0 10f")
    lines.append("xdummy0 0 s16 0 0 vddd vddd dummyq0 sky130_fd_sc_hd__dfxtp_1")
    lines.append("xdummy1 0 s16 0 0 vddd vddd dummyq1 sky130_fd_sc_hd__dfxtp_1")
    return "\n".join(lines)


def banks():
    lines = []
    for bank, clock in (("a", "startclk"), ("b", "stopclk")):
        for tap in range(16):
            lines.append(f"x{bank}ff{tap} {clock} s{tap} 0 0 vddd vddd q{bank}{tap} sky130_fd_sc_hd__dfxtp_1")
        for pin in range(4):
            lines.append(f"x{bank}pin{pin} {clock} 0 0 vddd vddd {bank}pin{pin} sky130_fd_sc_hd__inv_1")
        lines.append(f"* wire estimate\nc{bank}wire {clock} 0 30f")
    return "\n".join(lines)


def kit_cells(netlist):
    text = Path(netlist).read_text()
    if re.search(r"^\.subckt\s+sky130_fd_sc_hd__dfxtp_1\s", text, re.M | re.I):
        return ""
    return f".include {os.environ['PDK_ROOT']}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def header_vdd(header):
    text = Path(header).read_text()
    if re.search(r"^\.param\s+vdd\s*=", text, re.M | re.I):
        return ""
    return f".param vdd={os.environ['SIGNOFF_VDD']}"


class Burst:
    """One simulation: pairs at given codes and phases, read back as sampled banks and clock edges."""

    def __init__(self, name, skew_lsb, groups):
        self.name = name
        self.skew_lsb = skew_lsb
        self.groups = groups  # list of (code, phases)
        self.start_times = []
        self.codes = []
        steps = []
        period = WARMUP_PERIODS
        for index, (code, phases) in enumerate(groups):
            if index:
                # one idle period, so the code moves with no hit in flight
                steps.append((FIRST_EDGE_NS + period * PERIOD_NS + CODE_CHANGE_NS, code))
                period += 1
            else:
                steps.append((0.0, code))
            for phase in phases:
                self.start_times.append(FIRST_EDGE_NS + period * PERIOD_NS + phase * LSB_NS)
                self.codes.append(code)
                period += 1
        self.steps = steps
        self.stop_ns = FIRST_EDGE_NS + (period + 1) * PERIOD_NS

    def deck(self, folder):
        saved = ["startclk", "stopclk"] + [f"q{bank}{tap}" for bank in "ab" for tap in range(16)]
        template = string.Template((ROOT / "benches/trim_pairs.sp").read_text())
        skew_ns = self.skew_lsb * LSB_NS
        text = template.substitute(
            header=os.environ["SIGNOFF_HEADER"],
            netlist=os.environ["SIGNOFF_NETLIST"],
            kit_cells="\n".join(filter(None, [kit_cells(os.environ["SIGNOFF_NETLIST"]),
                                              header_vdd(os.environ["SIGNOFF_HEADER"])])),
            vctrl_lock=VCTRL_LOCK,
            tap_loads=tap_loads(),
            start_pwl=pwl(self.start_times),
            stop_pwl=pwl([time + skew_ns for time in self.start_times]),
            trim_drive=trim_drive(self.steps),
            banks=banks(),
            stop_time=f"{self.stop_ns:.1f}n",
            saved=" ".join(saved),
            output=f"{self.name}.dat",
        )
        path = folder / f"{self.name}.sp"
        path.write_text(text)
        return path

    def run(self, folder):
        deck = self.deck(folder)
        log = folder / f"{self.name}.log"
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, check=False)
        data_path = folder / f"{self.name}.dat"
        if result.returncode != 0 or not data_path.exists():
            raise BenchError(f"{self.name}: ngspice failed, see {log}")
        return self.read(data_path)

    def read(self, data_path):
        try:
            columns = {name.lower(): values for name, values in read_wrdata(data_path).items()}
        except (OSError, ValueError) as error:
            raise BenchError(f"{self.name}: {error}") from error
        time = next(iter(columns.values())) * 1e9
        half = float(os.environ.get("SIGNOFF_VDD", "1.8")) / 2

        start_edges = list(rising_crossings(time, columns["startclk"], half))
        stop_edges = list(rising_crossings(time, columns["stopclk"], half))
        pairs = len(self.start_times)
        if len(start_edges) != pairs or len(stop_edges) != pairs:
            raise BenchError(f"{self.name}: {len(start_edges)} START and {len(stop_edges)} STOP "
                             f"sampler clock edges for {pairs} pairs")
        samples = []
        for start_edge, stop_edge in zip(start_edges, stop_edges):
            start_bits = sample(time, columns, "a", start_edge + SAMPLE_AFTER_NS, half)
            stop_bits = sample(time, columns, "b", stop_edge + SAMPLE_AFTER_NS, half)
            samples.append((start_bits, stop_bits))
        self.samples = samples
        self.clock_offsets = [(stop - start) / LSB_NS for start, stop in zip(start_edges, stop_edges)]
        return samples


def sample(time, columns, bank, at_ns, level):
    if at_ns > time[-1]:
        raise BenchError("sample time past the end of the run")
    return [int(numpy.interp(at_ns, time, columns[f"q{bank}{tap}"]) > level) for tap in range(16)]


class Case:
    """The procedure on one skew, with the decode failures counted rather than raised."""

    def __init__(self, label, skew_lsb, folder):
        self.label = label
        self.skew_lsb = skew_lsb
        self.folder = folder
        self.failures = 0
        self.bursts = []

    def fire(self, code, phases):
        if not self.bursts:
            burst = Burst(f"trim_{self.label}_first", self.skew_lsb, [(code, phases)])
        else:
            groups = [(code, phases)]
            groups += [(neighbour, NEIGHBOUR_PHASES) for neighbour in (code - 1, code + 1)
                       if 0 <= neighbour <= trim.MAX_CODE]
            burst = Burst(f"trim_{self.label}_second", self.skew_lsb, groups)
        self.bursts.append(burst)
        samples = burst.run(self.folder)[:len(phases)]
        good = []
        for start_bits, stop_bits in samples:
            try:
                trim.decode(start_bits)
                trim.decode(stop_bits)
                good.append((start_bits, stop_bits))
            except trim.DecodeError:
                self.failures += 1
        if self.failures:
            raise trim.DecodeError(f"{self.label}: {self.failures} decode failures")
        return good

    def run(self):
        result = trim.trim(self.fire)
        second = self.bursts[-1]
        offsets = [offset for offset, code in zip(second.clock_offsets, second.codes)
                   if code == result["code"]]
        if not offsets:
            raise BenchError(f"{self.label}: no pair at the final code")
        result["residual"] = sum(offsets) / len(offsets)
        result["span_ns"] = sum(burst.stop_ns for burst in self.bursts)
        return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cases = {label: Case(label, skew, folder) for label, skew in SKEWS_LSB.items()}
    results, errors = {}, []
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {label: pool.submit(case.run) for label, case in cases.items()}
        for label, future in futures.items():
            try:
                results[label] = future.result()
            except (BenchError, trim.DecodeError, ValueError, KeyError) as error:
                errors.append(f"{label}: {error}")

    failures = sum(case.failures for case in cases.values())
    print(f"decode_failures = {failures}")
    for label, result in results.items():
        print(f"# {label}: first burst offset {result['first_offset']:.3f} LSB, picked {result['picked']}, "
              f"second burst {result['second_offset']:.3f} LSB, final {result['code']}, "
              f"clock-edge offset {result['residual']:.3f} LSB")
    if errors or len(results) != len(SKEWS_LSB):
        for error in errors:
            print(f"# {error}")
        print(f"residual_lsb = {FAILED}")
        sys.exit(1)

    print(f"code_plus = {results['plus']['code']}")
    print(f"code_minus = {results['minus']['code']}")
    print(f"residual_lsb = {trim.worst_residual([result['residual'] for result in results.values()]):.4f}")
    print(f"span_ns = {max(result['span_ns'] for result in results.values()):.0f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# ngspice CPU {usage.ru_utime + usage.ru_stime:.0f} s")


if __name__ == "__main__":
    main()
