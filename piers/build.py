"""Build every layout of Piers into a folder: python -m piers.build build/gds [CELL ...]."""

import argparse
import functools
import sys
from pathlib import Path

from piers import tech as sg13
from piers.adc.bit_switches import bit_switches
from piers.adc.sar_core import sar_core
from piers.adc.sar_logic import sar_logic
from piers.adc.strongarm import strongarm
from piers.adc.vcm_buffer import vcm_buffer
from piers.adc.vcm_servo import vcm_servo
from piers.primitives.cc_cap_array import cc_cap_array
from piers.primitives.diff_pair import diff_pair
from piers.primitives.guard_ring import guard_ring
from piers.primitives.rppd_ladder import rppd_ladder
from piers.tech import gds

ARRAYS = {
    "cc_cap_array_4b": {"bits": 4},
    "cc_cap_array_10b": {"bits": 10},
    # size sweep of the generator, signed off with the primitives
    "cc_cap_array_3b_u2p0": {"bits": 3, "unit_um": 2.0},
    "cc_cap_array_5b_u1p6": {"bits": 5, "unit_um": 1.6},
    "cc_cap_array_5b_u1p145": {"bits": 5, "unit_um": 1.145},
    "cc_cap_array_4b_u1p31": {"bits": 4, "unit_um": 1.31},
    "cc_cap_array_6b_u3p0": {"bits": 6, "unit_um": 3.0},
    "cc_cap_array_7b_u2p6": {"bits": 7, "unit_um": 2.6},
    "cc_cap_array_8b_u4p5": {"bits": 8, "unit_um": 4.5},
    "cc_cap_array_2b_u8p8": {"bits": 2, "unit_um": 8.8},
    "cc_cap_array_1b_u1p145": {"bits": 1, "unit_um": 1.145},
    "cc_cap_array_4b_bare": {"bits": 4, "dummy_ring": False},
}

RINGS = {
    "guard_ring_p": {"kind": "ptap", "width": 5.0, "height": 5.0},
    "guard_ring_n": {"kind": "ntap", "width": 5.0, "height": 5.0},
    # size sweep, down to the smallest box that holds the probe transistor
    "guard_ring_p_1p41x2p35": {"kind": "ptap", "width": 1.41, "height": 2.35},
    "guard_ring_p_30x2p5": {"kind": "ptap", "width": 30.0, "height": 2.5},
    "guard_ring_n_2p03x2p48": {"kind": "ntap", "width": 2.03, "height": 2.48},
    "guard_ring_n_3p13x12": {"kind": "ntap", "width": 3.13, "height": 12.0},
}

PAIRS = {
    "diff_pair": {},
    # size sweep of the generator
    "diff_pair_w1p29_l0p13_nf2": {"w": 1.29, "l": 0.13, "fingers": 2, "dummies": 1},
    "diff_pair_w2_l1_nf4_cc": {"w": 2.0, "l": 1.0, "fingers": 4, "dummies": 1, "pattern": "ABBA"},
    "diff_pair_w8_l0p35_nf12_cc": {"w": 8.0, "l": 0.35, "fingers": 12, "dummies": 3, "pattern": "ABBA"},
}

LADDERS = {
    "rppd_ladder": {},
    # size sweep of the generator
    "rppd_ladder_4u_w1_l20_b1": {"units": 4, "taps": (2,), "w": 1.0, "l": 20.0, "bends": 1},
    "rppd_ladder_9u_l20_b3_ps0p69": {"units": 9, "taps": (1, 3, 5, 7), "l": 20.0, "bends": 3, "space": 0.69},
    "rppd_ladder_16u_l10_b15_d2": {"units": 16, "taps": (4, 8, 12), "l": 10.0, "bends": 15, "dummies": 2},
}

CELLS = {name: functools.partial(cc_cap_array, name=name, **params) for name, params in ARRAYS.items()}
CELLS.update({name: functools.partial(guard_ring, name=name, **params) for name, params in RINGS.items()})
CELLS.update({name: functools.partial(diff_pair, name=name, **params) for name, params in PAIRS.items()})
CELLS["strongarm"] = functools.partial(strongarm, name="strongarm")
COMPARATORS = {
    # size sweep of the generator, signed off with the ADC
    "strongarm_nf4_t2": {"fingers": 4, "tail_w": 2.0},
    "strongarm_w2_l1_nf2": {"fingers": 2, "w": 2.0, "l": 1.0},
}
CELLS.update({name: functools.partial(strongarm, name=name, **params) for name, params in COMPARATORS.items()})
CELLS.update({name: functools.partial(rppd_ladder, name=name, **params) for name, params in LADDERS.items()})
CELLS["vcm_buffer"] = functools.partial(vcm_buffer, name="vcm_buffer")
CELLS["vcm_servo"] = functools.partial(vcm_servo, name="vcm_servo")
CELLS["bit_switches"] = functools.partial(bit_switches, name="bit_switches")
CELLS["sar_core"] = functools.partial(sar_core, name="sar_core")
CELLS["sar_logic"] = functools.partial(sar_logic, name="sar_logic")


def build(cell, folder):
    design, _ = CELLS[cell]()
    path = Path(folder) / f"{cell}.gds"
    gds.write(design, path, sources=sg13.technology().sources)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    Path(args.folder).mkdir(parents=True, exist_ok=True)
    unknown = [cell for cell in args.cells if cell not in CELLS]
    if unknown:
        parser.error(f"unknown cells: {', '.join(unknown)} (known: {', '.join(CELLS)})")
    for cell in args.cells or CELLS:
        print(build(cell, args.folder))
    return 0


if __name__ == "__main__":
    sys.exit(main())
