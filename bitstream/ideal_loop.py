"""Ideal loop of the slice."""

import argparse
import os
import sys
from dataclasses import dataclass, replace

import numpy as np

from bitstream.decoder import (F_CLOCKS, FRAME_BITS, FULL_SCALE, INPUT_CLOCKS,
                           INPUT_WEIGHT, P_WEIGHTS, VREF)

B = 1.0 / 3.0
CS2 = 0.25e-12
FEMTO = 1e-15
CPAR = 25 * FEMTO
SWING = 0.4
OFFSET_MAX = 0.02
SEED = 1480
CANDIDATES = 600
FINALISTS = 24
TIE_BAND = 0.01

DOC_PATH = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                        "doc", "coefficients.rst")


@dataclass(frozen=True)
class Design:
    ci_integ2: float
    ci_integ3: float
    cap_v1: float
    cap_v2: float
    cap_v3: float
    cap_par: float = CPAR

    @property
    def c1(self):
        return CS2 / self.ci_integ2

    @property
    def c2(self):
        return CS2 / self.ci_integ3

    @property
    def summer_total(self):
        return self.cap_v1 + self.cap_v2 + self.cap_v3 + self.cap_par

    @property
    def a1(self):
        return self.cap_v1 / self.summer_total

    @property
    def a2(self):
        return self.cap_v2 / self.summer_total

    @property
    def a3(self):
        return self.cap_v3 / self.summer_total


# Chosen by search(); the test suite checks that the search still returns it
DESIGN = Design(ci_integ2=670 * FEMTO, ci_integ3=720 * FEMTO,
                cap_v1=140 * FEMTO, cap_v2=65 * FEMTO, cap_v3=70 * FEMTO)


@dataclass
class Frame:
    bits: np.ndarray
    v1: np.ndarray
    v2: np.ndarray
    v3: np.ndarray


def simulate(vf, vs, offset=0.0, design=DESIGN, c1=None, c2=None):
    """Run one frame per element of the broadcast inputs.

    The traces hold each state at the start of clocks 0 to 227 and after
    the last transfer (index 228). offset adds to the summer output at the
    comparator input, so Y = 1 when a1 V1 + a2 V2 + a3 V3 + offset > 0.
    """
    vf, vs, offset = np.broadcast_arrays(*(np.asarray(x, dtype=float)
                                           for x in (vf, vs, offset)))
    c1 = design.c1 if c1 is None else c1
    c2 = design.c2 if c2 is None else c2
    shape = vf.shape
    bits = np.zeros(shape + (FRAME_BITS,), dtype=np.int8)
    v1 = np.zeros(shape + (FRAME_BITS + 1,))
    v2 = np.zeros_like(v1)
    v3 = np.zeros_like(v1)

    # The gap only holds V1, so the clocks run F, S and P back to back
    for n in range(FRAME_BITS):
        # Pick the premodulated sample
        if n < F_CLOCKS:
            u = vf
        elif n < INPUT_CLOCKS:
            u = -vs
        else:
            u = 0.0

        # Decide at the fall of phi1
        summer = design.a1 * v1[..., n] + design.a2 * v2[..., n] + design.a3 * v3[..., n]
        y = summer + offset > 0.0
        s = 2.0 * y - 1.0
        bits[..., n] = y

        # Transfer in phi2
        v1[..., n + 1] = v1[..., n] + B * (u - VREF * s)
        if n >= INPUT_CLOCKS:
            v2[..., n + 1] = v2[..., n] + c1 * v1[..., n]
            v3[..., n + 1] = v3[..., n] + c2 * v2[..., n]

    return Frame(bits=bits, v1=v1, v2=v2, v3=v3)


def frame_bits(vf, vs, offset=0.0, design=DESIGN):
    frame = simulate(vf, vs, offset, design)
    if frame.bits.shape != (FRAME_BITS,):
        raise ValueError("frame_bits takes one frame; use simulate for several")
    return "".join("1" if bit else "0" for bit in frame.bits)


def decode_array(bits):
    signs = 2 * bits.astype(np.int64) - 1
    s1 = signs[..., :INPUT_CLOCKS].sum(axis=-1)
    t3 = signs[..., INPUT_CLOCKS:] @ np.array(P_WEIGHTS, dtype=np.int64)
    return VREF * (INPUT_WEIGHT * s1 + t3) / FULL_SCALE


def quantization_bound(design=DESIGN, c1=None, c2=None):
    c1 = design.c1 if c1 is None else c1
    c2 = design.c2 if c2 is None else c2
    return SWING / (B * c1 * c2 * FULL_SCALE)


def sweep_inputs(points=121):
    """Differences from -0.6 to +0.6 V, each at its lowest, zero and highest reset level."""
    vf, vs = [], []
    for diff in np.linspace(-0.6, 0.6, points):
        edge = 0.3 - abs(diff) / 2
        for common in sorted({-edge, 0.0, edge}):
            vf.append(common + diff / 2)
            vs.append(common - diff / 2)
    return np.array(vf), np.array(vs)


@dataclass
class Result:
    peak_v1: float
    peak_v2: float
    peak_v3: float
    worst_error: float
    bound: float
    frames: int

    @property
    def passed(self):
        return (max(self.peak_v1, self.peak_v2, self.peak_v3) < SWING
                and self.worst_error <= self.bound)


def evaluate(design, offsets=(-OFFSET_MAX, 0.0, OFFSET_MAX), points=121, c1=None, c2=None):
    vf, vs = sweep_inputs(points)
    offset = np.repeat(np.asarray(offsets, dtype=float), vf.size)
    vf = np.tile(vf, len(offsets))
    vs = np.tile(vs, len(offsets))
    frame = simulate(vf, vs, offset, design, c1=c1, c2=c2)
    error = np.abs(decode_array(frame.bits) - (vf - vs))
    return Result(peak_v1=float(np.abs(frame.v1).max()),
                  peak_v2=float(np.abs(frame.v2).max()),
                  peak_v3=float(np.abs(frame.v3).max()),
                  worst_error=float(error.max()),
                  bound=quantization_bound(design, c1=c1, c2=c2),
                  frames=vf.size)


def perturbations(design):
    """Nominal design, then summer parasitic doubled and c1, c2 off by 5 %."""
    yield "nominal", design, None, None
    yield "cpar 50 fF", replace(design, cap_par=2 * CPAR), None, None
    for scale in (0.95, 1.05):
        yield f"c1 x{scale}", design, scale * design.c1, design.c2
        yield f"c2 x{scale}", design, design.c1, scale * design.c2


def candidates(count=CANDIDATES, seed=SEED):
    rng = np.random.default_rng(seed)
    ci_grid = range(660, 770, 10)
    cap_grid = range(40, 205, 5)
    for _ in range(count):
        ci_integ2, ci_integ3 = (int(rng.choice(ci_grid)) for _ in range(2))
        cap_v1, cap_v2, cap_v3 = (int(rng.choice(cap_grid)) for _ in range(3))
        yield Design(ci_integ2=ci_integ2 * FEMTO, ci_integ3=ci_integ3 * FEMTO,
                     cap_v1=cap_v1 * FEMTO, cap_v2=cap_v2 * FEMTO, cap_v3=cap_v3 * FEMTO)


def worst_swing(result):
    return max(result.peak_v1, result.peak_v2, result.peak_v3)


def search(count=CANDIDATES, seed=SEED, finalists=FINALISTS, log=print):
    """Bounded random search; returns the design and its table of runs."""
    # Screen every candidate on a coarse sweep
    screened = []
    for index, design in enumerate(candidates(count, seed)):
        result = evaluate(design, points=41)
        if result.passed:
            screened.append((worst_swing(result), design.summer_total, index, design))
        if (index + 1) % 100 == 0:
            log(f"screened {index + 1} of {count}, {len(screened)} pass")
    if not screened:
        raise RuntimeError("no candidate passes the coarse sweep")
    screened.sort(key=lambda item: item[:3])

    # Rank the best on the full sweep with perturbations
    ranked = []
    for _, _, index, design in screened[:finalists]:
        runs = [(name, evaluate(design_run, c1=c1, c2=c2))
                for name, design_run, c1, c2 in perturbations(design)]
        if all(result.passed for _, result in runs):
            score = max(worst_swing(result) for _, result in runs)
            ranked.append((score, design.summer_total, index, design, runs))
    log(f"{len(ranked)} of {min(finalists, len(screened))} finalists pass every perturbation")
    if not ranked:
        raise RuntimeError("no finalist passes every perturbation")

    # Among near-equal worst swings, prefer the quieter V2 and V3
    best = min(item[0] for item in ranked)
    near = [item for item in ranked if item[0] <= best + TIE_BAND]
    near.sort(key=lambda item: (max(max(r.peak_v2, r.peak_v3) for _, r in item[4]),
                                item[1], item[2]))
    score, _, index, design, runs = near[0]
    log(f"chose candidate {index} with worst swing {score:.3f} V")
    return design, runs


def femto(value):
    return f"{value * 1e15:.0f}"


def document(design, runs, count=CANDIDATES, seed=SEED):
    nominal = dict(runs)["nominal"]
    offset_error = OFFSET_MAX / design.a3 / (B * design.c1 * design.c2 * FULL_SCALE)
    lines = [
        ".. Generated by python3 -m bitstream.ideal_loop from its search; rerun it instead of editing.",
        "",
        "Loop coefficients",
        "=================",
        "",
        "The second and third integrators and the passive summer take their values from",
        "the ideal loop in bitstream/ideal_loop.py. It follows the loop timing of the",
        "architecture exactly, with delaying integrators, 40 F and 40 S clocks and then",
        "148 P clocks, and it holds integrators 2 and 3 at zero before P.",
        "",
        "Capacitors",
        "----------",
        "",
        "The summer adds its three inputs on the comparator input through C1, C2 and C3.",
        "The comparator input and its wiring add a parasitic Cpar on each side, so every",
        "weight is a_i = C_i / (C1 + C2 + C3 + Cpar).",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Capacitor",
        "     - Value (fF)",
        "     - Role",
        f"   * - Cs2",
        f"     - {femto(CS2)}",
        "     - sampling capacitor of integrators 2 and 3",
        f"   * - Ci2 (integrator 2)",
        f"     - {femto(design.ci_integ2)}",
        "     - integrating capacitor, sets c1",
        f"   * - Ci2 (integrator 3)",
        f"     - {femto(design.ci_integ3)}",
        "     - integrating capacitor, sets c2",
        f"   * - C1",
        f"     - {femto(design.cap_v1)}",
        "     - summer branch from V1",
        f"   * - C2",
        f"     - {femto(design.cap_v2)}",
        "     - summer branch from V2",
        f"   * - C3",
        f"     - {femto(design.cap_v3)}",
        "     - summer branch from V3",
        f"   * - Cpar",
        f"     - {femto(design.cap_par)}",
        "     - comparator input and wiring, per side (estimate)",
        "",
        "Coefficients",
        "------------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Coefficient",
        "     - Value",
        f"   * - b",
        f"     - {B:.4f}",
        f"   * - c1",
        f"     - {design.c1:.4f}",
        f"   * - c2",
        f"     - {design.c2:.4f}",
        f"   * - a1",
        f"     - {design.a1:.4f}",
        f"   * - a2",
        f"     - {design.a2:.4f}",
        f"   * - a3",
        f"     - {design.a3:.4f}",
        "",
        "Note that b, c1 and c2 do not enter the decoded value. They set the swing and the",
        "stability of the loop and the size of the quantization bound,",
        f"0.4 V / (b c1 c2 435120) = {1e6 * nominal.bound:.1f} uV for |V3| < 0.4 V.",
        "",
        "Search",
        "------",
        "",
        f"The search draws {count} candidates with seed {seed}. Ci2 of each integrator",
        "comes from 0.66 to 0.76 pF in 10 fF steps (c1 and c2 from 0.33 to 0.38), and",
        "C1, C2 and C3 from 40 to 200 fF in 5 fF steps. Every candidate runs frames over",
        "41 differences VF - VS from -0.6 to +0.6 V, each at its lowest, zero and highest",
        "reset level with F and S inside +-0.3 V, and each with a comparator offset of",
        f"-{1e3 * OFFSET_MAX:.0f}, 0 and +{1e3 * OFFSET_MAX:.0f} mV at the comparator input.",
        "A candidate passes when |V1|, |V2| and |V3| stay below 0.4 V differential over",
        "every frame and every decode error stays inside the quantization bound. The",
        f"best {FINALISTS} that pass are run again over 121 differences, at nominal values,",
        "with Cpar doubled, and with c1 or c2 off by 5 %. The design with the lowest",
        f"worst peak wins, and among designs within {1e3 * TIE_BAND:.0f} mV of that peak the",
        "one with the lowest peak on V2 and V3 is taken.",
        "",
        "You can repeat the run with ``python3 -m bitstream.ideal_loop``. It prints the",
        "chosen values and writes this page. The test suite checks that the search",
        "still returns the design that the model uses for its known bitstreams.",
        "",
        f"The chosen design over the {nominal.frames} frames of each run:",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Run",
        "     - Peak V1 (V)",
        "     - Peak V2 (V)",
        "     - Peak V3 (V)",
        "     - Worst error (uV)",
        "     - Bound (uV)",
    ]
    for name, result in runs:
        lines += [
            f"   * - {name}",
            f"     - {result.peak_v1:.3f}",
            f"     - {result.peak_v2:.3f}",
            f"     - {result.peak_v3:.3f}",
            f"     - {1e6 * result.worst_error:.1f}",
            f"     - {1e6 * result.bound:.1f}",
        ]
    lines += [
        "",
        "Comparator offset",
        "-----------------",
        "",
        "An offset at the comparator input shifts V1 by -offset / a1 during F and S, and",
        "it leaves V3 near -offset / a3 at the end of P, because V1 and V2 must average",
        f"to zero there. With {1e3 * OFFSET_MAX:.0f} mV that gives about "
        f"{1e6 * offset_error:.1f} uV of decoded error,",
        "which the bound above already covers.",
        "",
        "No input feedforward",
        "--------------------",
        "",
        "The summer has no a0 branch from the input. During F and S the first integrator",
        "and the comparator form a first-order loop, which is stable with a one-bit",
        "quantizer for any input inside the reference. Without a0, V1 peaks at",
        f"b (0.3 V + 0.6 V) plus the offset shift, {nominal.peak_v1:.3f} V in the sweep,",
        "which is below the 0.4 V limit. In P the input is zero, so a0 would carry",
        "nothing. An a0 branch would only add a capacitor and a switched input path",
        "to the comparator, so it is not built.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bitstream.ideal_loop",
                                     description="Search the loop coefficients.")
    parser.add_argument("--count", type=int, default=CANDIDATES)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--doc", default=DOC_PATH)
    parser.add_argument("--no-doc", action="store_true")
    arguments = parser.parse_args(argv)

    design, runs = search(arguments.count, arguments.seed)

    # Print chosen values
    print(f"Ci2 integrator 2 = {femto(design.ci_integ2)} fF (c1 = {design.c1:.4f})")
    print(f"Ci2 integrator 3 = {femto(design.ci_integ3)} fF (c2 = {design.c2:.4f})")
    print(f"C1 = {femto(design.cap_v1)} fF (a1 = {design.a1:.4f})")
    print(f"C2 = {femto(design.cap_v2)} fF (a2 = {design.a2:.4f})")
    print(f"C3 = {femto(design.cap_v3)} fF (a3 = {design.a3:.4f})")
    print(f"Cpar = {femto(design.cap_par)} fF")
    for name, result in runs:
        print(f"{name:>12}: peaks {result.peak_v1:.3f} {result.peak_v2:.3f} "
              f"{result.peak_v3:.3f} V, worst error {1e6 * result.worst_error:.1f} uV"
              f" of {1e6 * result.bound:.1f} uV")
    if design != DESIGN:
        print("warning: the search differs from DESIGN in bitstream/ideal_loop.py")

    if not arguments.no_doc:
        with open(arguments.doc, "w") as stream:
            stream.write(document(design, runs, arguments.count, arguments.seed))
        print(f"wrote {arguments.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
