#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py   Palace model of one test structure, by gds2palace
# ------------------------------------------------------------------------------

import argparse
import json
import os
import sys
from pathlib import Path

from gds2palace import util_gds_reader as gds_reader
from gds2palace import util_simulation_setup as simulation_setup
from gds2palace import util_stackup_reader as stackup_reader

STACKUP = Path(stackup_reader.__file__).parent / "stackups" / "SG13G2_FEM_200um.xml"


def main():
    parser = argparse.ArgumentParser(description="Palace model of an S-CPW test structure")
    parser.add_argument("gds")
    parser.add_argument("folder")
    parser.add_argument("--name", required=True)
    parser.add_argument("--ports", type=int, choices=(1, 2), required=True)
    parser.add_argument("--cell", type=float, required=True, help="refined cell size, um")
    parser.add_argument("--freq", type=float, nargs="+", required=True, help="Hz")
    args = parser.parse_args()

    if not STACKUP.is_file():
        sys.exit(f"model: no stackup {STACKUP}")
    materials, dielectrics, metals = stackup_reader.read_substrate(str(STACKUP))
    layers = metals.getlayernumbers()

    # in-plane ports on TopMetal2, each across the gap on one side
    ports = simulation_setup.all_simulation_ports()
    for number in range(1, args.ports + 1):
        ports.add_port(simulation_setup.simulation_port(
            portnumber=number, voltage=1, port_Z0=50, source_layernum=200 + number,
            target_layername="TopMetal2", direction="y"))
    layers.extend(ports.portlayers)

    # Via rows are merged into bars with their fill factor, which keeps the
    # mesh to the strips.
    polygons = gds_reader.read_gds(args.gds, layers, purposelist=[0], metals_list=metals,
                                   merge_polygon_size=4)

    folder = Path(args.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    settings = {
        "unit":                     1e-6,
        "margin":                   50,
        "fpoint":                   args.freq,
        "adaptive_sweep":           False,
        "refined_cellsize":         args.cell,
        "cells_per_wavelength":     10,
        "meshsize_max":             70,
        "adaptive_mesh_iterations": 0,
        "fill_factor_correction":   True,
        "no_gui":                   True,
        "sim_path":                 str(folder),
        "model_basename":           args.name,
        "materials_list":           materials,
        "dielectrics_list":         dielectrics,
        "metals_list":              metals,
        "layernumbers":             layers,
        "allpolygons":              polygons,
        "simulation_ports":         ports,
        # The coarse solve on the real part alone keeps the 400 um line under
        # 16 GB on 8 processes; GMRES takes a few more iterations.
        "complex_coarse_solve":     False,
    }
    config, output = simulation_setup.create_palace(ports.all_active_excitations(), settings)

    # The error estimator costs more than the solve and is not used, because
    # the mesh is not refined adaptively. MUMPS for the coarse solve keeps the
    # 400 um line at 13.9 GB where SuperLU took 18.3 GB, with the same S21 to
    # 1e-4 dB.
    path = Path(config)
    data = json.loads(path.read_text())
    data["Solver"]["Linear"]["EstimatorMaxIts"] = 0
    data["Solver"]["Linear"]["EstimatorMG"] = False
    data["Solver"]["Linear"]["Type"] = "MUMPS"
    path.write_text(json.dumps(data, indent=1))
    print(f"model: {path} {output}")


if __name__ == "__main__":
    main()
