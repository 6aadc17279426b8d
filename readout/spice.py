"""Kit corners and ngspice runs."""
import os
import re
import subprocess
import sys
from pathlib import Path

# Corners of the channel, as the sign-off limits give them
CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=27, res="typ", cap="typ"),
    "ss_cold": dict(process="ss", vdd=1.14, temp=-20, res="wcs", cap="wcs"),
    "ff_hot": dict(process="ff", vdd=1.26, temp=85, res="bcs", cap="bcs"),
}


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2").is_dir():
        raise RuntimeError("PDK_ROOT does not hold ihp-sg13g2")
    return Path(root, "ihp-sg13g2")


def header(corner, seed=None, temp=None, vdd=None):
    """Model, temperature and supply lines of one corner; a seed draws one mismatch sample."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}; known: {', '.join(CORNERS)}")
    entry = CORNERS[corner]
    models = kit_root() / "libs.tech/ngspice/models"
    end = "_mismatch" if seed is not None else ""
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{entry['process']}{end}",
        f".lib {models}/cornerRES.lib res_{entry['res']}{end}",
        f".lib {models}/cornerCAP.lib cap_{entry['cap']}{end}",
        f".option seed={seed or 1}",
        f".temp {entry['temp'] if temp is None else temp}",
        f".param vdd={entry['vdd'] if vdd is None else vdd}",
    ]
    return "\n".join(lines) + "\n"


ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build/model/channel.osdi"


def kit_osdi():
    """The kit's compiled compact models."""
    return sorted((kit_root() / "libs.tech/ngspice/osdi").glob("*.osdi"))


def channel_model():
    """The compiled channel model, which make model builds."""
    if not MODEL.is_file():
        raise FileNotFoundError(f"{MODEL.relative_to(ROOT)} is missing; run make model")
    return MODEL


def write_spiceinit(folder):
    """Start-up file that loads the kit's compact models, one thread."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in kit_osdi()]
    lines += [f"setcs sourcepath = ( $sourcepath {ROOT} )"]
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(deck, folder, corner="tt", seed=None, params=None, timeout=1800, cells=()):
    """Run a deck at a corner in its own folder; return the log text.

    The deck must not load models itself; its first line is the title.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    text = Path(deck).read_text()
    title, _, body = os.path.expandvars(text).partition("\n")
    extra = "".join(f".param {name}={value}\n" for name, value in (params or {}).items())
    run = folder / Path(deck).name
    includes = "".join(f".include {Path(cell).resolve()}\n" for cell in cells)
    # Put overrides last, since the last .param of a name wins
    body = re.sub(r"(?im)^\.end\s*$", "", body)
    run.write_text(title + "\n" + header(corner, seed) + includes + body + "\n" + extra + ".end\n")
    result = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True,
                            text=True, timeout=timeout,
                            env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck} at {corner} (exit {result.returncode}); see {folder}/run.log")
    return log


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="Run one deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--seed", type=int)
    parser.add_argument("--out", default=None, help="run folder (default build/runs/DECK-CORNER)")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE")
    parser.add_argument("--cells", nargs="*", default=[], help="block files to load first")
    args = parser.parse_args(argv)
    params = dict(item.split("=", 1) for item in args.param)
    folder = args.out or f"build/runs/{Path(args.deck).stem}-{args.corner}"
    print(f"running {args.deck} at {args.corner} in {folder}", file=sys.stderr)
    log = run_deck(args.deck, folder, args.corner, args.seed, params, cells=args.cells)
    sys.stdout.write(log)


if __name__ == "__main__":
    main()
