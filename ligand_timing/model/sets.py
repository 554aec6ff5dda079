# ---------------------------------------------------------------------------
# sets.py   Size sets of the offset sizing study
# ---------------------------------------------------------------------------
import argparse
import sys

from .. import sizing

STARTING = {"starve_nw": 1.0, "starve_nl": 1.0, "starve_pw": 2.0, "starve_pl": 1.0,
            "switch_nw": 0.42, "switch_nl": 1.5, "switch_pw": 0.42, "switch_pl": 1.5,
            "var_w": 1.0, "var_l": 1.0}

SETS = {
    "start":  {},
    "middle": {"starve_nw": 2.0, "starve_nl": 2.0, "starve_pw": 4.0, "starve_pl": 2.0,
               "switch_nw": 1.0, "switch_nl": 1.0, "switch_pw": 1.0, "switch_pl": 1.0},
    "large":  {"starve_nw": 4.0, "starve_nl": 2.0, "starve_pw": 8.0, "starve_pl": 2.0,
               "switch_nw": 2.0, "switch_nl": 1.0, "switch_pw": 2.0, "switch_pl": 1.0, "var_w": 2.5},
    "fast":   {"starve_nw": 6.0, "starve_nl": 2.0, "starve_pw": 12.0, "starve_pl": 2.0,
               "switch_nw": 2.0, "switch_nl": 1.0, "switch_pw": 2.0, "switch_pl": 1.0, "var_w": 2.5},
    "trimmed": {"starve_nw": 6.0, "starve_nl": 2.0, "starve_pw": 12.0, "starve_pl": 2.0,
                "switch_nw": 2.0, "switch_nl": 1.0, "switch_pw": 2.0, "switch_pl": 1.0, "var_w": 2.4},
    "wide":   {"starve_nw": 9.0, "starve_nl": 3.0, "starve_pw": 18.0, "starve_pl": 3.0,
               "switch_nw": 2.0, "switch_nl": 1.0, "switch_pw": 2.0, "switch_pl": 1.0, "var_w": 2.5},
    "short":  {"starve_nw": 6.0, "starve_nl": 1.0, "starve_pw": 12.0, "starve_pl": 1.0,
               "switch_nw": 2.0, "switch_nl": 1.0, "switch_pw": 2.0, "switch_pl": 1.0, "var_w": 2.7},
    "broad":  {"starve_nw": 8.0, "starve_nl": 1.0, "starve_pw": 16.0, "starve_pl": 1.0,
               "switch_nw": 2.0, "switch_nl": 1.0, "switch_pw": 2.0, "switch_pl": 1.0, "var_w": 2.8},
    "sized":  {"starve_nw": 6.0, "starve_nl": 1.0, "starve_pw": 12.0, "starve_pl": 1.0,
               "switch_nw": 2.0, "switch_nl": 1.0, "switch_pw": 2.0, "switch_pl": 1.0, "var_w": 3.2},
    "bigger": {"starve_nw": 6.0, "starve_nl": 1.0, "starve_pw": 12.0, "starve_pl": 1.0,
               "switch_nw": 3.0, "switch_nl": 1.0, "switch_pw": 3.0, "switch_pl": 1.0, "var_w": 3.4},
    "long":   {"starve_nw": 9.0, "starve_nl": 1.5, "starve_pw": 18.0, "starve_pl": 1.5,
               "switch_nw": 2.0, "switch_nl": 1.0, "switch_pw": 2.0, "switch_pl": 1.0, "var_w": 4.0},
    "tuned":  {"starve_nw": 6.0, "starve_nl": 1.0, "starve_pw": 12.0, "starve_pl": 1.0,
               "switch_nw": 2.0, "switch_nl": 1.0, "switch_pw": 2.0, "switch_pl": 1.0, "var_w": 4.2},
    "tuned38": {"starve_nw": 6.0, "starve_nl": 1.0, "starve_pw": 12.0, "starve_pl": 1.0,
                "switch_nw": 2.0, "switch_nl": 1.0, "switch_pw": 2.0, "switch_pl": 1.0, "var_w": 3.8},
    "starved": {"starve_nw": 10.0, "starve_nl": 1.0, "starve_pw": 20.0, "starve_pl": 1.0,
                "switch_nw": 2.0, "switch_nl": 1.0, "switch_pw": 2.0, "switch_pl": 1.0, "var_w": 4.2},
    "switched": {"starve_nw": 6.0, "starve_nl": 1.0, "starve_pw": 12.0, "starve_pl": 1.0,
                 "switch_nw": 3.0, "switch_nl": 1.0, "switch_pw": 3.0, "switch_pl": 1.0, "var_w": 4.2},
    "lean":   {"starve_nw": 6.0, "starve_nl": 1.0, "starve_pw": 12.0, "starve_pl": 1.0,
               "switch_nw": 1.0, "switch_nl": 1.0, "switch_pw": 1.0, "switch_pl": 1.0, "var_w": 3.0},
    "lowleak": {"starve_nw": 6.0, "starve_nl": 1.0, "starve_pw": 12.0, "starve_pl": 1.0,
                "switch_nw": 2.0, "switch_nl": 1.0, "switch_pw": 3.0, "switch_pl": 1.5, "var_w": 4.0},
    "frugal": {"starve_nw": 6.0, "starve_nl": 1.0, "starve_pw": 12.0, "starve_pl": 1.0,
               "switch_nw": 1.2, "switch_nl": 0.6, "switch_pw": 2.0, "switch_pl": 1.5, "var_w": 3.6},
    "frugal2": {"starve_nw": 6.0, "starve_nl": 1.0, "starve_pw": 12.0, "starve_pl": 1.0,
                "switch_nw": 1.2, "switch_nl": 0.6, "switch_pw": 2.0, "switch_pl": 1.5, "var_w": 3.2},
    "frugal3": {"starve_nw": 6.0, "starve_nl": 1.0, "starve_pw": 8.0, "starve_pl": 1.0,
                "switch_nw": 1.2, "switch_nl": 0.6, "switch_pw": 2.0, "switch_pl": 1.5, "var_w": 3.4},
    "tuned2": {"starve_nw": 6.0, "starve_nl": 1.0, "starve_pw": 12.0, "starve_pl": 1.0,
               "switch_nw": 2.0, "switch_nl": 1.0, "switch_pw": 2.0, "switch_pl": 1.0, "var_w": 4.6},
    "csin_fast": {"starve_nw": 12.0, "starve_nl": 1.0, "starve_pw": 12.0, "starve_pl": 1.0,
                  "switch_nw": 2.0, "switch_nl": 1.0, "switch_pw": 2.0, "switch_pl": 1.0, "var_w": 3.8},
    "long_switch": {"starve_nw": 6.0, "starve_nl": 1.0, "starve_pw": 12.0, "starve_pl": 1.0,
                    "switch_nw": 2.0, "switch_nl": 1.0, "switch_pw": 2.0, "switch_pl": 2.0, "var_w": 3.8},
    "narrow_long_switch": {"starve_nw": 6.0, "starve_nl": 1.0, "starve_pw": 12.0, "starve_pl": 1.0,
                           "switch_nw": 2.0, "switch_nl": 1.0, "switch_pw": 1.0, "switch_pl": 2.0, "var_w": 3.8},
    "csin_faster": {"starve_nw": 18.0, "starve_nl": 1.0, "starve_pw": 12.0, "starve_pl": 1.0,
                    "switch_nw": 2.0, "switch_nl": 1.0, "switch_pw": 2.0, "switch_pl": 1.0, "var_w": 3.8},
    "csin_light": {"starve_nw": 18.0, "starve_nl": 1.0, "starve_pw": 12.0, "starve_pl": 1.0,
                   "switch_nw": 1.0, "switch_nl": 1.0, "switch_pw": 1.0, "switch_pl": 1.0, "var_w": 3.8},
    "narrow_switch": {"starve_nw": 6.0, "starve_nl": 1.0, "starve_pw": 12.0, "starve_pl": 1.0,
                      "switch_nw": 2.0, "switch_nl": 1.0, "switch_pw": 1.0, "switch_pl": 1.0, "var_w": 3.8},
    "long_starving": {"starve_nw": 12.0, "starve_nl": 2.0, "starve_pw": 24.0, "starve_pl": 2.0,
                      "switch_nw": 2.0, "switch_nl": 1.0, "switch_pw": 2.0, "switch_pl": 1.0, "var_w": 3.8},
    "wider_long_switch": {"starve_nw": 6.0, "starve_nl": 1.0, "starve_pw": 12.0, "starve_pl": 1.0,
                          "switch_nw": 2.0, "switch_nl": 1.0, "switch_pw": 1.5, "switch_pl": 2.0, "var_w": 3.8},
    "long_switches": {"starve_nw": 6.0, "starve_nl": 1.0, "starve_pw": 12.0, "starve_pl": 1.0,
                      "switch_nw": 2.0, "switch_nl": 2.0, "switch_pw": 2.0, "switch_pl": 2.0, "var_w": 3.8},
    "long_switch_var": {"starve_nw": 6.0, "starve_nl": 1.0, "starve_pw": 12.0, "starve_pl": 1.0,
                        "switch_nw": 2.0, "switch_nl": 1.0, "switch_pw": 2.0, "switch_pl": 2.0, "var_w": 4.4},
    "var44": {"starve_nw": 6.0, "starve_nl": 1.0, "starve_pw": 12.0, "starve_pl": 1.0,
              "switch_nw": 2.0, "switch_nl": 1.0, "switch_pw": 2.0, "switch_pl": 1.0, "var_w": 4.4},
    "wide_nswitch": {"starve_nw": 6.0, "starve_nl": 1.0, "starve_pw": 12.0, "starve_pl": 1.0,
                     "switch_nw": 3.0, "switch_nl": 1.0, "switch_pw": 2.0, "switch_pl": 1.0, "var_w": 4.4},
    "wide_switches": {"starve_nw": 6.0, "starve_nl": 1.0, "starve_pw": 12.0, "starve_pl": 1.0,
                      "switch_nw": 3.0, "switch_nl": 1.0, "switch_pw": 3.0, "switch_pl": 1.0, "var_w": 5.0},
    "wide_switches_var": {"starve_nw": 6.0, "starve_nl": 1.0, "starve_pw": 12.0, "starve_pl": 1.0,
                          "switch_nw": 3.0, "switch_nl": 1.0, "switch_pw": 3.0, "switch_pl": 1.0, "var_w": 6.0},
    "wide_nswitch_var": {"starve_nw": 6.0, "starve_nl": 1.0, "starve_pw": 12.0, "starve_pl": 1.0,
                         "switch_nw": 3.0, "switch_nl": 1.0, "switch_pw": 2.0, "switch_pl": 1.0, "var_w": 5.0},
    "broad_starving": {"starve_nw": 9.0, "starve_nl": 1.0, "starve_pw": 18.0, "starve_pl": 1.0,
                       "switch_nw": 2.0, "switch_nl": 1.0, "switch_pw": 2.0, "switch_pl": 1.0, "var_w": 3.8},
}


def sizes_of(name):
    return {**STARTING, **SETS[name]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write one size set to the cells' sizing file.")
    parser.add_argument("set", choices=sorted(SETS))
    args = parser.parse_args(argv)
    command = f"python3 -m ligand_timing.model.sets {args.set}"
    path = sizing.write(sizes_of(args.set), f"set {args.set} of the offset sizing study", command)
    print(f"sets: wrote the {args.set} sizes to {path.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
