#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim_curve.py    residue against trim code, one curve per corner
# ---------------------------------------------------------------------------
import pathlib
import re

import curves

RESIDUE = re.compile(r"# trim code (\d+): r (\S+) / (\S+) dBc, ring (\S+) mV, reset (\S+) mV( \(rings\))?")
ONE_SIGN = re.compile(r"# trim code (\d+): (rings|does not ring) \(one sign\)")
KNEE = re.compile(r"# trim: knee at code (\d+), code (\d+) at (\S+)")
PRINTED_CODE = re.compile(r"^code = (\S+)$", re.M)
BENCH = "settle"
CODES = 16
MARKERS = "osD^v<>p"


def read_log(path):
    """The curve of one trim: {code: (r at both phases, rings)}, codes run with one sign, knee, code, corner."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise curves.CurveError(f"cannot read {path}: {error}") from None
    residues, one_sign, ends = {}, {}, []
    for number, line in enumerate(lines, 1):
        if not line.startswith("# trim"):
            continue
        found = RESIDUE.fullmatch(line)
        checked = ONE_SIGN.fullmatch(line)
        knee = KNEE.fullmatch(line)
        if found:
            code = int(found[1])
            try:
                pair = (float(found[2]), float(found[3]))
            except ValueError:
                raise curves.CurveError(f"{path}:{number} holds a residue that is not a number") from None
            if code in residues or code in one_sign:
                raise curves.CurveError(f"{path}:{number} repeats code {code}")
            residues[code] = (pair, bool(found[6]))
        elif checked:
            code = int(checked[1])
            if code in residues or code in one_sign:
                raise curves.CurveError(f"{path}:{number} repeats code {code}")
            one_sign[code] = checked[2] == "rings"
        elif knee:
            ends.append((int(knee[1]), int(knee[2]), knee[3]))
        else:
            raise curves.CurveError(f"{path}:{number} is a trim line that is not understood: {line[:80]!r}")
    if len(ends) != 1:
        raise curves.CurveError(f"{path} holds {len(ends)} lines naming the knee and the code, not one")
    knee, code, corner = ends[0]

    # the bench prints its figures only at its end, so a cut log has no code line
    printed = PRINTED_CODE.findall("\n".join(lines))
    if len(printed) != 1 or printed[0] != str(code):
        raise curves.CurveError(f"{path} does not end with the figure code = {code} after its trim lines")
    if not residues or code not in residues:
        raise curves.CurveError(f"{path} gives no residue for the chosen code {code}")
    if any(not 0 <= number < CODES for number in [*residues, *one_sign, knee, code]):
        raise curves.CurveError(f"{path} names a code outside 0 to {CODES - 1}")
    return {"residues": residues, "one_sign": one_sign, "knee": knee, "code": code, "corner": corner}


def logs(source):
    path = pathlib.Path(source)
    if path.is_file():
        return [path]
    bench = path / "spec" / BENCH
    if not bench.is_dir():
        raise curves.CurveError(f"{source} has no folder spec/{BENCH}")
    corners = sorted((folder for folder in bench.iterdir() if folder.is_dir() and "_sample_" not in folder.name),
                     key=lambda folder: curves.corner_order(folder.name))
    if not corners:
        raise curves.CurveError(f"{bench} holds no corner")
    return [folder / "command.log" for folder in corners]


def draw(source, output, label):
    groups = []
    for path in logs(source):
        found = read_log(path)
        for group in groups:
            if {key: value for key, value in group.items() if key != "corner"} == \
                    {key: value for key, value in found.items() if key != "corner"}:
                group["corner"] += f", {found['corner']}"
                break
        else:
            groups.append(found)

    drawn, axes = curves.figure()
    low = min(min(pair) for group in groups for pair, _ in group["residues"].values())
    high = max(max(pair) for group in groups for pair, _ in group["residues"].values())
    top = high + 0.12 * (high - low + 1)
    for index, group in enumerate(groups):
        codes = sorted(group["residues"])
        means = [sum(group["residues"][code][0]) / 2 for code in codes]
        spans = [(mean - min(group["residues"][code][0]), max(group["residues"][code][0]) - mean)
                 for code, mean in zip(codes, means)]
        line = axes.errorbar(codes, means, yerr=list(zip(*spans)), marker=MARKERS[index % len(MARKERS)], markersize=4,
                             linewidth=1.0, capsize=2,
                             label=f"{group['corner']}: knee {group['knee']}, code {group['code']}")
        colour = line[0].get_color()
        mean_of = dict(zip(codes, means))
        if group["knee"] in mean_of:
            axes.plot(group["knee"], mean_of[group["knee"]], marker="o", markersize=10, fillstyle="none", color=colour)
        else:
            axes.axvline(group["knee"], color=colour, linewidth=0.6, linestyle=":")
        axes.plot(group["code"], mean_of[group["code"]], marker="*", markersize=12, color=colour,
                  markeredgecolor="black", markeredgewidth=0.5)
        ringing = [code for code in codes if group["residues"][code][1]]
        axes.plot(ringing, [mean_of[code] for code in ringing], linestyle="none", marker="x", markersize=9, color="red")
        checked = sorted(group["one_sign"])
        axes.plot([code for code in checked if group["one_sign"][code]], [top] * sum(group["one_sign"].values()),
                  linestyle="none", marker="x", markersize=7, color="red")
        axes.plot([code for code in checked if not group["one_sign"][code]],
                  [top - 0.03 * (top - low) * index] * (len(checked) - sum(group["one_sign"].values())),
                  linestyle="none", marker="|", markersize=7, color=colour)

    axes.plot([], [], linestyle="none", marker="x", color="red", label="rings (at the top: one sign run)")
    axes.plot([], [], linestyle="none", marker="|", color="0.3", label="one sign run, does not ring")
    axes.plot([], [], linestyle="none", marker="o", fillstyle="none", color="0.3", label="knee")
    axes.plot([], [], linestyle="none", marker="*", color="0.3", label="code chosen")
    axes.set_xlim(-0.5, CODES - 0.5)
    axes.set_xticks(range(CODES))
    axes.set_ylim(low - 0.05 * (high - low + 1), top + 0.06 * (high - low + 1))
    axes.set_xlabel("Trim code (0 is the widest dead zone)")
    axes.set_ylabel("Residue r, mean of two tone phases (dBc)")
    axes.grid(color="0.9", linewidth=0.5)
    axes.legend(loc="lower left")
    axes.set_title("Predicted in-band residue of dout at 27 C, codes visited by the trim")
    curves.save(drawn, output, label)


if __name__ == "__main__":
    curves.main(draw, "Residue curve of the production trim at each corner.",
                "sign-off run folder (the settle bench's logs), or one command.log")
