import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
BENCHES = [
    ("atitherm_ctrl_tb", ["tb/atitherm_macro_model.sv", "tb/atitherm_ctrl_tb.sv"], "failures"),
    ("atitherm_ctrl_reset_tb", ["tb/atitherm_ctrl_reset_tb.sv"], "unknown_outputs"),
]
COUNT = re.compile(r"\d+")


class LogicError(RuntimeError):
    pass


def figure(text, name):
    """The count that a bench prints once as 'name = N'."""
    values = []
    for line in text.splitlines():
        left, equals, right = line.partition("=")
        if equals and left.strip() == name:
            values.append(right.strip())
    if not values:
        raise LogicError(f"no line '{name} = N'")
    if len(values) > 1:
        raise LogicError(f"{len(values)} lines '{name} = N'")
    if not COUNT.fullmatch(values[0]):
        raise LogicError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def kit_models():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    folder = folder / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in models:
        if not path.is_file():
            raise LogicError(f"{path} is missing")
    return models


def execute(command, log):
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise LogicError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def run_bench(folder, top, sources, name):
    rtl = sorted(ROOT.glob("rtl/*.sv"))
    if not rtl:
        raise LogicError("rtl/ holds no .sv file")
    paths = [ROOT / source for source in sources]
    for path in paths:
        if not path.is_file():
            raise LogicError(f"{path} is missing")

    # the clock gate comes from the kit's functional models, as in make rtl
    compiled = folder / f"{top}.vvp"
    compiled.unlink(missing_ok=True)
    execute(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", top, "-o", str(compiled)]
            + [str(path) for path in kit_models() + rtl + paths], folder / f"{top}.compile.log")

    text = execute(["vvp", "-n", str(compiled)], folder / f"{top}.log")
    for line in text.splitlines():
        if line.startswith(("FAIL", "unknown:")):
            print(line, file=sys.stderr)
    return figure(text, name)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = [(name, run_bench(folder, top, sources, name)) for top, sources, name in BENCHES]
    except (LogicError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
