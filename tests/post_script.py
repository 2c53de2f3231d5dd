"""Running a post script on a case, as signoff runs it after a deck: files in SIGNOFF_DIR, VDD in SIGNOFF_VDD."""
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run_post(script, folder, files, vdd="1.8"):
    """Copy each case file to its name in folder ({name: path or None}) and run the script there."""
    for name, source in files.items():
        if source is not None:
            shutil.copy(source, pathlib.Path(folder) / name)
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, str(script)], env=env, capture_output=True, text=True)


def figures(result):
    """The figures a successful run printed, as {name: value}."""
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
