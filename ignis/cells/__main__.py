import argparse
import sys
import time
from pathlib import Path

from ignis import ROOT, files, template
from ignis.cells import DRAWN, Row, UnknownCell, drawn
from ignis.layout import fit
from ignis.layout.draw import DrawError
from ignis.layout.rules import RULES, RulesError
from ignis.template import TemplateError
from ignis.views import lef


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ignis.cells", description="draw cells to GDS and LEF")
    parser.add_argument("cells", nargs="*", help="cells and rows to draw (default: all)")
    parser.add_argument("--out", default=str(ROOT / "build"))
    parser.add_argument("--template", default=str(template.TEMPLATE_PATH))
    parser.add_argument("--rules", default=str(RULES.path), help="drawing rules (TOML)")
    parser.add_argument("--commit", action="store_true", help="also write each LEF to cells/<cell>/")
    args = parser.parse_args(argv)

    RULES.use(args.rules)
    try:
        tpl = fit.load(args.template)
        entries = [drawn(name) for name in (args.cells or DRAWN)]
    except (TemplateError, RulesError, UnknownCell, ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2

    # a generator refuses a template value that leaves its cell no room, and a value of its own that
    # cannot be drawn
    canvases = []
    for entry in entries:
        try:
            canvases.append((entry, entry.generator.draw(tpl)))
        except DrawError as err:
            print(f"error: {entry.generator.__file__}: {err}", file=sys.stderr)
            return 2
        except (RulesError, ValueError) as err:
            print(f"error: {args.template}: {err}", file=sys.stderr)
            return 2

    out = Path(args.out)
    files.write_text(out / "site" / f"{tpl['site.name']}.lef", lef.render_site(tpl))
    if args.commit:
        files.write_text(ROOT / "cells" / f"{tpl['site.name']}.lef", lef.render_site(tpl))

    for entry, canvas in canvases:
        start = time.perf_counter()
        path = canvas.write(out / "gds" / f"{entry.name}.gds")

        # a row is signed off as a block of its own, and nothing places it
        if not isinstance(entry, Row):
            lef.write(canvas, entry, out / "lef" / f"{entry.name}.lef")
            if args.commit:
                lef.write(canvas, entry, ROOT / "cells" / entry.name / f"{entry.name}.lef")
        print(f"{entry.name}: {path} ({canvas.width:.2f} x {canvas.height:.2f} um, {time.perf_counter() - start:.2f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
