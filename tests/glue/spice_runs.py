import os
import re
import subprocess

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def pdk_root():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    return pdk


# NGSPICE OUTPUT
# A figure must be printed exactly once as a plain number, so a lost line, a nan or a
# second copy from a rerun never reads as a value.
def read_figures(text, names):
    figures = {}
    for name in names:
        lines = re.findall(rf"^{name}\s*=\s*(.*?)\s*$", text, re.MULTILINE)
        assert lines, f"ngspice printed no {name}:\n{text}"
        assert len(lines) == 1, f"ngspice printed {name} {len(lines)} times:\n{text}"
        assert re.fullmatch(NUMBER, lines[0]), f"garbled value of {name}: {lines[0]!r}"
        figures[name] = float(lines[0])
    return figures


# SIGNOFF SIM RUNS
# The models, temperature and supply of a run.sp that signoff sim wrote for a bench.
def run_settings(path):
    assert path.is_file(), f"{path} is missing, run make figures"
    text = path.read_text()
    flags = re.MULTILINE | re.IGNORECASE
    return {
        "corner": set(re.findall(r"^\.lib\s+\S*/cornerMOSlv\.lib\s+(\S+)\s*$", text, flags)),
        "temp": {float(value) for value in re.findall(rf"^\.temp\s+({NUMBER})\s*$", text, flags)},
        "vdd": {float(value) for value in re.findall(rf"^\.param\s+vdd\s*=\s*({NUMBER})\s*$", text, flags)},
    }


def signoff_figures(path, names):
    assert path.is_file(), f"{path} is missing, run make figures"
    return read_figures(path.read_text(), names)


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


# A wrdata file: rows of floats, each with exactly the given number of columns.
def read_columns(path, count):
    rows = []
    for line in path.read_text().splitlines():
        fields = line.split()
        assert len(fields) == count, f"{path}: cannot read {line!r}"
        rows.append([float(field) for field in fields])
    assert rows, f"{path} is empty"
    return rows


def check_run(run):
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    errors = [line for line in output.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)]
    assert not errors, "\n".join(errors)
    return run.stdout


# ONE RUN
# The kit's PSP models are loaded by a .spiceinit beside the deck, because ngspice's own spinit does not.
def simulate(folder, name, deck, timeout=120):
    pdk = pdk_root()
    folder.mkdir()
    (folder / ".spiceinit").write_text(
        "".join(f"osdi '{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi/{model}'\n"
                for model in ("psp103.osdi", "psp103_nqs.osdi")))
    (folder / name).write_text(deck)
    run = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    return check_run(run)
