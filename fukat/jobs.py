import concurrent.futures
import json
import shutil
import subprocess
import sys
from pathlib import Path

from . import kit
from .core import Core, write_deck

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["fukat_bias", "fukat_header", "fukat_preamp", "fukat_latch", "fukat_srlatch"]


def block_texts():
    return {block: (ROOT / "netlist" / f"{block}.spice").read_text() for block in BLOCKS}


def prepare(folder, corner, texts, seed=None, reuse=False):
    if reuse and (folder / "result.json").is_file():
        return folder
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    header = kit.write_header(folder / "header.spice", corner, seed)
    (folder / "cells.spice").write_text("".join(texts[block] for block in BLOCKS))
    (folder / "job.json").write_text(json.dumps({"vdd": header.vdd, "seed": seed}))
    return folder


def core_of(folder):
    """The prepared circuit in this process's ngspice session."""
    vdd = float(json.loads((folder / "job.json").read_text())["vdd"])
    run = kit.Run(folder / "header.spice", folder / "cells.spice", folder, "", vdd, 0.0, None)
    return Core(write_deck(folder / "bench.sp", run), vdd, folder / "ngspice.log")


def launch(script, folder, extra=(), reuse=False):
    saved = folder / "result.json"
    if reuse and saved.is_file():
        return json.loads(saved.read_text())
    command = [sys.executable, str(script), "--worker", str(folder), *extra]
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    if done.returncode != 0:
        raise RuntimeError(f"{folder.name} failed: {done.stderr.strip()[-400:]}")
    result = json.loads(done.stdout.strip().splitlines()[-1])
    saved.write_text(json.dumps(result))
    return result


def run_all(script, jobs, workers, reuse=False):
    """jobs: name -> (folder, extra arguments). Every job must finish; a failure stops the run."""
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        futures = {name: pool.submit(launch, script, folder, extra, reuse) for name, (folder, extra) in jobs.items()}
        return {name: future.result() for name, future in futures.items()}
