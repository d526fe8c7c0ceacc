import subprocess
from pathlib import Path


class IcarusError(RuntimeError):
    pass


def run(top, sources, folder, parameters=None):
    """Compile top from sources with iverilog -g2012, run it in vvp and return what it
    printed; each step's log stays in folder."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    overrides = [f"-P{top}.{name}={value}" for name, value in (parameters or {}).items()]
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, *overrides, "-o", str(image)]
                              + [str(path) for path in sources], capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise IcarusError(f"iverilog failed; see {folder / 'iverilog.log'}")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (folder / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise IcarusError(f"vvp failed; see {folder / 'vvp.log'}")
    return ran.stdout
