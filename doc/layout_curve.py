#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# layout_curve.py    the controller's routed layout from the flow bench
# ---------------------------------------------------------------------------
import pathlib
import sys

import curves
from curves import plt

IMAGE = "orfs/reports/ihp-sg13g2/ctrl/base/final_all.webp.png"


def source_image(source):
    """The flow's own picture of the routed layout, from a run folder or given directly."""
    path = pathlib.Path(source)
    if path.is_dir():
        found = sorted(path.glob(f"spec/flow/*/{IMAGE}"))
        if len(found) != 1:
            raise curves.CurveError(f"{path} holds {len(found)} routed-layout pictures of the flow bench, not one")
        path = found[0]
    if not path.is_file():
        raise curves.CurveError(f"{path} is missing")
    try:
        image = plt.imread(path)
    except (OSError, ValueError, SyntaxError) as error:
        raise curves.CurveError(f"cannot read {path}: {error}") from None
    if image.ndim != 3 or min(image.shape[:2]) < 100:
        raise curves.CurveError(f"{path} is not a layout picture ({image.shape})")
    return image


def main():
    options = curves.arguments("Draw the controller's routed layout from the flow bench.",
                               "sign-off run folder, or the flow's final_all.webp.png")
    try:
        image = source_image(options.source)
        drawn, axes = curves.figure()
        axes.imshow(image, interpolation="antialiased")
        axes.set_axis_off()
        axes.set_title("Controller (rtl/ctrl.sv) placed and routed by the stock flow")
        curves.save(drawn, options.output, curves.run_label(options.label, options.source))
    except curves.CurveError as error:
        sys.exit(f"layout_curve: {error}")


if __name__ == "__main__":
    main()
