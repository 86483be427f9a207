"""Schematics and template geometry as slicegen reads and draws them."""

import json
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SlicegenError(Exception):
    pass


def binary():
    # a copy of a script in a scratch tree still finds the project's build through SLICEGEN
    path = Path(os.environ.get("SLICEGEN") or ROOT / "target" / "release" / "slicegen")
    if not path.is_file():
        raise SlicegenError(f"slicegen is not built at {path} (run make generator)")
    return path


def run(*arguments):
    command = [str(binary()), *arguments]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise SlicegenError(f"slicegen {' '.join(arguments)} did not finish in 120 s")
    if result.returncode != 0:
        message = result.stderr.strip() or f"exit status {result.returncode}"
        raise SlicegenError(message.removeprefix("slicegen: "))
    try:
        return json.loads(result.stdout)
    except json.JSONDecodeError as error:
        raise SlicegenError(f"slicegen {' '.join(arguments)} printed no JSON: {error}")


def schematic(cell, path):
    """Ports and devices of CELL in the SPICE file PATH, with variants and PCell parameters."""
    found = run("schematic", cell, "--file", str(path))
    for key in ("cell", "ports", "devices"):
        if key not in found:
            raise SlicegenError(f"slicegen's schematic of {cell} has no {key}")
    for device in found["devices"]:
        missing = [key for key in ("name", "model", "nets", "terminals", "params", "variant", "pcell") if key not in device]
        missing += [f"pcell {key}" for key in ("name", "params") if key not in device.get("pcell", {})]
        if missing:
            raise SlicegenError(f"slicegen's schematic of {cell} gives device {device.get('name')} "
                                f"no {', '.join(missing)}")
        if len(device["terminals"]) != len(device["nets"]):
            raise SlicegenError(f"slicegen's schematic of {cell} gives device {device['name']} "
                                f"{len(device['nets'])} nets and {len(device['terminals'])} terminals")
    return found


def geometry(sites=None, variant=None, devices=None):
    """Template numbers in um, with the frame of a cell SITES wide and the shapes drawn for VARIANT."""
    arguments = ["geometry"]
    if sites is not None:
        arguments += ["--sites", str(sites)]
    if variant is not None:
        arguments += ["--variant", variant]
    if devices is not None:
        arguments += ["--devices", str(devices)]
    found = run(*arguments)
    wanted = ["template"] + (["frame"] if sites is not None else []) + (["device"] if variant is not None else [])
    for key in wanted:
        if key not in found:
            raise SlicegenError(f"slicegen's geometry has no {key}")
    return found
