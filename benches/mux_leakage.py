from itertools import product

cells = [  # name in the deck, subcircuit, inputs, output first
    ("mux21", "culvert_mux2_1", 3, False),
    ("mux24", "culvert_mux2_4", 3, False),
    ("mux41", "culvert_mux4_1", 6, False),
    ("kit_mux21", "sg13g2_mux2_1", 3, True),
    ("kit_mux22", "sg13g2_mux2_2", 3, True),
    ("kit_mux41", "sg13g2_mux4_1", 6, True),
]

def states(count):
    return ["s" + "".join(bits) for bits in product("01", repeat=count)]

out = ["* Supply leakage of the two- and four-input multiplexers and of the kit's in every input state",
       "* Written by benches/mux_leakage.py (python3 benches/mux_leakage.py > benches/mux_leakage.sp); do not edit.", ""]
out += [
    "* A state's digits are the levels of A0 A1 S, or of A0 A1 A2 A3 S0 S1, in that order.",
    "* Each copy has a supply source of its own, which alone is counted. An input at 1 hangs on vhigh,",
    "* so the gate current of a high input is left out, and that of a low input is in the supply's.",
    "* Ours take A0 A1 S X or A0 A1 A2 A3 S0 S1 X, and the kit's take X first.",
    "vhigh high 0 {vdd}",
]
for name, subckt, count, kit_order in cells:
    out += ["", f"* {subckt.upper()}"]
    for state in states(count):
        levels = ["high" if bit == "1" else "0" for bit in state[1:]]
        x = f"x_{name}_{state}"
        pins = [x, *levels] if kit_order else [*levels, x]
        out.append(f"v{name}_{state} vdd_{name}_{state} 0 {{vdd}}")
        out.append(f"x{name}_{state} {' '.join(pins)} vdd_{name}_{state} 0 {subckt}")

def state_list(count):
    return " ".join(states(count))

out += ["", ".control", "set num_threads=1", "op", ""]
out += ["* STATE NAMES", "* They start with s, because ngspice reads a bare 000 in a list as the number 0."]
out += ["set mux2_states = ( " + state_list(3) + " )", "set mux4_states = ( " + state_list(6) + " )", ""]
out += ["* LEAKAGE OF EACH STATE"]
for group, count, names in (("mux2", 8, "mux21 mux24 kit_mux21 kit_mux22"), ("mux4", 64, "mux41 kit_mux41")):
    out += [f"foreach cell {names}",
            f"  let {{$cell}}_leak_na = vector({count})",
            "  let index = 0",
            f"  foreach state ${group}_states",
            "    let {$cell}_leak_na[index] = -i(v{$cell}_{$state}) * 1e9",
            "    let index = index + 1",
            "  end",
            "end", ""]
out += ["* LARGEST AND MEAN",
        "foreach cell mux21 mux24 mux41 kit_mux21 kit_mux22 kit_mux41",
        "  let {$cell}_leak_max_na = vecmax({$cell}_leak_na)",
        "  let {$cell}_leak_mean_na = mean({$cell}_leak_na)",
        "  print {$cell}_leak_max_na {$cell}_leak_mean_na",
        "end", "",
        "* AGAINST THE KIT",
        "let mux21_leak_mean_ratio = mux21_leak_mean_na / kit_mux21_leak_mean_na",
        "let mux24_leak_mean_ratio = mux24_leak_mean_na / kit_mux22_leak_mean_na",
        "let mux41_leak_mean_ratio = mux41_leak_mean_na / kit_mux41_leak_mean_na",
        "print mux21_leak_mean_ratio mux24_leak_mean_ratio mux41_leak_mean_ratio",
        ".endc", ".end"]
print("\n".join(out))
