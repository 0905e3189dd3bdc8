import argparse
import sys
import time
from pathlib import Path

from ignis import ROOT, template
from ignis.cells import CELLS, UnknownCell, generator
from ignis.template import TemplateError
from ignis.views import lef


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ignis.cells", description="draw cells to GDS")
    parser.add_argument("cells", nargs="*", help="cells to draw (default: all)")
    parser.add_argument("--out", default=str(ROOT / "build"))
    parser.add_argument("--template", default=str(template.TEMPLATE_PATH))
    args = parser.parse_args(argv)

    try:
        tpl = template.load(args.template)
        modules = [(name, generator(name)) for name in (args.cells or CELLS)]
    except (TemplateError, UnknownCell) as err:
        print(f"error: {err}", file=sys.stderr)
        return 2

    site = Path(args.out) / "site" / f"{tpl['site.name']}.lef"
    site.parent.mkdir(parents=True, exist_ok=True)
    site.write_text(lef.render_site(tpl))

    for name, module in modules:
        start = time.perf_counter()
        canvas = module.draw(tpl)
        path = canvas.write(f"{args.out}/gds/{name}.gds")
        lef.write(canvas, f"{args.out}/lef/{name}.lef", tpl["site.name"], module.PORTS, module.DIRECTIONS,
                  module.LEF_CLASS)
        print(f"{name}: {path} ({canvas.width:.2f} x {canvas.height:.2f} um, {time.perf_counter() - start:.2f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
