# ---------------------------------------------------------------------------
# generate.py    writes the trim search's residue curves
# ---------------------------------------------------------------------------
# Each curve gives, per code, the residue at the two tone phases (dB) and
# whether the code's settle run rings. Run from this folder.
import json

CODES = 16


def curve(levels, scatter=0.4, rings=()):
    return {str(code): {"residues": [round(level - scatter / 2, 3), round(level + scatter / 2, 3)],
                        "rings": code in rings}
            for code, level in enumerate(levels)}


CASES = {
    "u_shaped": {
        "about": "U-shaped residue with its minimum at code 9",
        "expected": 9,
        "codes": curve([-40 + 3 * abs(code - 9) ** 1.2 for code in range(CODES)]),
    },
    "flat": {
        "about": "flat residue, every difference within the phase scatter",
        "expected": 0,
        "codes": curve([-70.0 + (0.1 if code % 2 else -0.1) for code in range(CODES)], scatter=0.5),
    },
    "ringing_plateau": {
        "about": "residue falling to code 15 with the loop ringing from code 11; code 10 is the guard",
        "expected": 9,
        "codes": curve([-50 - 1.5 * code for code in range(CODES)], rings=range(11, CODES)),
    },
    "ringing_uneven": {
        "about": "residue falling to code 10 and ringing above it, where the ringing codes read low and uneven",
        "expected": 9,
        "codes": curve([-50 - 1.5 * code for code in range(11)] + [-80, -90, -75, -95, -70], rings=range(11, CODES)),
    },
    "die_a": {
        "about": "first die of a pair, minimum at code 12",
        "expected": 12,
        "codes": curve([-40 - 2.5 * min(code, 12) + 2.0 * max(code - 12, 0) for code in range(CODES)]),
    },
    "die_b": {
        "about": "second die of a pair, minimum at code 5",
        "expected": 5,
        "codes": curve([-40 - 3.0 * min(code, 5) + 2.5 * max(code - 5, 0) for code in range(CODES)]),
    },
    "truncated": {
        "about": "falling residue whose record at code 11 stops 96 points short",
        "expected": None,
        "truncated": {"code": 11, "points": 4000},
        "codes": curve([-50 - 1.5 * code for code in range(CODES)]),
    },
}

for name, case in CASES.items():
    with open(f"{name}.json", "w") as stream:
        json.dump({"generated_by": "tests/cases/trim/generate.py"} | case, stream, indent=1)
        stream.write("\n")
