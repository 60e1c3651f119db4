import json
import sys
from pathlib import Path


def main(source, target, *arcs):
    fit = json.loads(Path(source).read_text())
    missing = [name for name in arcs if name not in fit["arcs"]]
    if missing:
        sys.exit(f"{source}: no arcs {', '.join(missing)}")
    classes = sorted({fit["arcs"][name]["slope_class"] for name in arcs})
    case = {"generated_by": f"tests/cases/fit_case.py {source} {target} {' '.join(arcs)} (make cases)",
            "flavour": fit["flavour"], "corner": fit["corner"], "run": fit["run"],
            "functions": {name: fit["functions"][name] for name in classes},
            "arcs": {name: fit["arcs"][name] for name in arcs}}
    Path(target).write_text(json.dumps(case, indent=1) + "\n")


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit("usage: fit_case.py FIT CASE ARC ...")
    main(*sys.argv[1:])
