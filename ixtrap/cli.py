# Command line

import argparse
import math
import sys
import time
from pathlib import Path

import numpy as np

from . import config as configuration
from . import (devices, extract, fit, kit as kits, montecarlo, netlist, opensta, pairs, paths, progress, quantiles, spice,
               tables, variability)

ERRORS = (configuration.ConfigError, kits.KitError, spice.SpiceError, extract.ExtractionError, tables.TableError,
          variability.VariabilityError, pairs.PairsError, netlist.NetlistError, opensta.PathError,
          montecarlo.MonteCarloError, fit.FitError, quantiles.QuantileError, ValueError)


def _say(message):
    print(message, file=sys.stderr, flush=True)


def _corner_job(arguments):
    kit_name, corner, temp, settings, vnom, folder, out = arguments
    kit = kits.find(kit_name)
    started = time.perf_counter()
    result = devices.measure_corner(kit, corner, temp, settings, vnom, folder)
    left_out = devices.write_corner(result, out)
    return corner, result, left_out, time.perf_counter() - started


def run_devices(config, out, corners=None):
    """The device step: every configured corner, one worker each."""
    kit = kits.find(config.kit["name"])
    vnom = kits.nominal_voltage(kit.typical_liberty)
    corners = corners or config.kit["corners"]
    sweeps = devices.Sweeps.from_config(config.devices, vnom)
    if sweeps.dropped_vgs:
        _say(f"note: Id-Vds gate steps above V_nom = {vnom:g} V dropped: "
             + ", ".join(f"{value:g} V" for value in sweeps.dropped_vgs))
    out = Path(out)
    jobs = [(kit.name, corner, config.kit["temp_C"], config.devices, vnom, out / "runs" / corner, out / corner)
            for corner in corners]
    missed = []
    found = progress.results(_corner_job, jobs, "device array", _say, spice.workers(config.run["workers"]),
                             noun="corner")
    for corner, result, left_out, seconds in found:
        _say(f"device array at {corner}: {len(result.accepted)} of 16 tables accepted, {seconds:.1f} s")
        for row in left_out.itertuples():
            missed.append(f"{row.table}: playback error {row.worst_ratio:.2f} of its bound "
                          f"({row.worst_error_pct:.1f} %) at Vgs {row.worst_vgs_V:g} V, Vds {row.worst_vds_V:g} V")
    for line in missed:
        _say(f"table left out, {line}")
    return missed


def _kit_at_nominal(config, vdd):
    """The kit and V_nom, checked against a bench corner's supply."""
    kit = kits.find(config.kit["name"])
    vnom = kits.nominal_voltage(kit.typical_liberty)
    if vdd is not None and abs(vdd - vnom) > 1e-6:
        raise ValueError(f"the corner's supply {vdd:g} V is not V_nom = {vnom:g} V of {kit.typical_liberty}")
    return kit, vnom


def bench_devices(config, corner, temp, vdd, header, out):
    """Figures of the device rows at one corner, printed as name = value."""
    kit, vnom = _kit_at_nominal(config, vdd)
    _say(f"device bench at {corner}, {temp:g} C, V_nom {vnom:g} V")
    result = devices.measure_corner(kit, corner, temp, config.devices, vnom, Path(out), header=header)

    playback = result.playback
    worst = playback.loc[playback["worst_ratio"].idxmax()]
    _say(f"worst playback point: {worst['table']} at Vgs {worst['worst_vgs_V']:g} V, Vds {worst['worst_vds_V']:g} V")
    for figure, value in devices.figures(result).items():
        if isinstance(value, int):
            print(f"{figure} = {value}")
        elif figure.startswith("vth_"):
            print(f"{figure} = {value:.3f}")
        else:
            # Round up to 1e-4 of the unit: every bound is a maximum, so rounding never hides a miss,
            # and an error of 1e-13 mV does not print as a figure without its prefix.
            print(f"{figure} = {math.ceil(value * 1e4) / 1e4:.4f}")
    return 0


def run_sampler(config, device_folder, out, corner="tt"):
    """The sampler step: the law at every supply and condition, and seeded shifts of the array devices."""
    model = variability.Model.from_config(config)
    kit = kits.find(config.kit["name"])
    vnom = kits.nominal_voltage(kit.typical_liberty)
    vth_path = Path(device_folder) / corner / "vth.csv"
    vth = devices.read_vth(vth_path)
    stress = devices.reference_thresholds(vth)
    vth_sup = devices.threshold_supply(vth)
    supplies = [vth_sup, 1.5 * vth_sup, vnom]
    _say(f"sampler at {corner}: Vth,cc {1000 * stress['nmos']:.1f} mV (nmos{devices.REFERENCE_SIZE['nmos']}), "
         f"{1000 * stress['pmos']:.1f} mV (pmos{devices.REFERENCE_SIZE['pmos']}) from {vth_path}; "
         f"V_th,sup {vth_sup:g} V, V_nom {vnom:g} V")

    sizes = [(polarity, size, width, length) for polarity in devices.POLARITIES
             for size, (width, length) in devices.SIZES.items()]
    law = variability.law_table(model, sizes, supplies, vnom, stress)
    by_supply = {supply: model.conditions(supply, vnom) for supply in supplies}
    for supply, conditions in by_supply.items():
        for condition in conditions:
            if condition.fresh:
                continue
            shifts = ", ".join(f"{polarity} {model.mean_shift_mV(polarity, condition, stress):.3g} mV"
                               for polarity in devices.POLARITIES)
            _say(f"  {condition.label}: mean shift {shifts}")

    samples = config.sampler["array_samples"]
    shifts = variability.array_shifts(model, by_supply, stress, samples, spice.workers(config.run["workers"]))
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    law.to_csv(out / "law.csv", index=False, float_format="%.6g")
    shifts.to_csv(out / "array_shifts.csv", index=False, float_format="%.6g")
    _say(f"sampler: wrote {out / 'law.csv'} and {out / 'array_shifts.csv'} "
         f"({samples} samples of the 16 array devices, seed {model.seed}, population {variability.ARRAY_POPULATION})")
    return 0


def bench_sampler(config, workers, out):
    """Figures of the sampler rows, printed as name = value; no simulation runs."""
    model = variability.Model.from_config(config)
    count = config.sampler["bench_devices"]
    means = config.sampler["bench_trap_means"]
    _say(f"sampler bench: {count} devices of each polarity at trap means {', '.join(f'{m:g}' for m in means)}, "
         f"seed {model.seed}, population {variability.BENCH_POPULATION}, from {config.path}")
    figures = variability.bench_figures(model, means, count, workers)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    with open(out / "sampler_bench.csv", "w") as handle:
        handle.write("figure,value\n" + "".join(f"{figure},{value!r}\n" for figure, value in figures.items()))
    for figure, value in figures.items():
        if isinstance(value, int):
            print(f"{figure} = {value}")
        elif figure.startswith(("eta_", "sigma_")):
            # Literal rows bound these on both sides, so print them unrounded
            print(f"{figure} = {value:.6f}")
        else:
            print(f"{figure} = {math.ceil(value * 1e4) / 1e4:.4f}")
    return 0


def _print_figures(figures):
    for figure, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{figure} = {int(value)}")
        else:
            print(f"{figure} = {value:.6g}")


def _write_figures(path, figures):
    with open(path, "w") as handle:
        handle.write("figure,value\n" + "".join(f"{figure},{value!r}\n" for figure, value in figures.items()))


def _pairs_study(config, kit, vth, vnom, out, workers, models=None, temp=None):
    figures = pairs.study(config, kit, vth, vnom, out, workers, models, say=_say, temp=temp)
    if config.pairs_study()["kit_pairs_per_size"]:
        for polarity, value in kits.mismatch_A_vth(kit).items():
            figures[f"kit_parameter_A_vth_{polarity}_mV_um"] = value
    return figures


def run_pairs(config, device_folder, out):
    """The matched-pair step: the planted population and the kit's own, swept on the virtual array."""
    kit = kits.find(config.kit["name"])
    vnom = kits.nominal_voltage(kit.typical_liberty)
    vth_path = Path(device_folder) / pairs.CORNER / "vth.csv"
    vth = devices.read_vth(vth_path)
    _say(f"pairs at {pairs.CORNER}: window centres from {vth_path}")
    started = time.perf_counter()
    figures = _pairs_study(config, kit, vth, vnom, Path(out), spice.workers(config.run["workers"]))
    out = Path(out)
    _write_figures(out / "figures.csv", figures)
    _say(f"pairs: wrote {out} in {time.perf_counter() - started:.1f} s")
    return 0


def _bench_thresholds(config, corner, temp, vdd, header, out):
    """The kit, V_nom and Vth,cc of the array at a bench corner, swept in the bench's folder."""
    kit, vnom = _kit_at_nominal(config, vdd)
    vth = devices.measure_thresholds(kit, corner, temp, config.devices, vnom, Path(out) / "thresholds", header)
    return kit, vnom, vth


def bench_pairs(config, corner, temp, vdd, header, workers, out):
    """Figures of the matched-pair rows, printed as name = value."""
    if corner != pairs.CORNER:
        raise ValueError(f"the pairs bench runs at {pairs.CORNER} only, not at {corner}; the kit defines its "
                         "mismatch model at the typical corner only")
    kit, vnom, vth = _bench_thresholds(config, corner, temp, vdd, header, out)
    out = Path(out)
    models = f".include {Path(header).resolve()}" if header else None
    _say(f"pairs bench at {corner}, {temp:g} C, from {config.path}")
    _print_figures(_pairs_study(config, kit, vth, vnom, out, workers, models, temp))
    return 0


def run_paths(config, device_folder, out):
    """The path step: OpenSTA's export, composed decks at zero shift and every stage alone, at V_nom and V_th,sup."""
    kit = kits.find(config.kit["name"])
    vnom = kits.nominal_voltage(kit.typical_liberty)
    vth_path = Path(device_folder) / paths.CORNER / "vth.csv"
    vth_sup = devices.threshold_supply(devices.read_vth(vth_path))
    _say(f"paths at {paths.CORNER}: V_th,sup {vth_sup:g} V from {vth_path}, V_nom {vnom:g} V")
    out = Path(out)
    study = paths.zero_shift(kit, vnom, [vnom, vth_sup], out, spice.workers(config.run["workers"]),
                             devices.model_lines(kit, paths.CORNER), say=_say)
    paths.write(study, out, vnom, vth_sup)
    figures = paths.figures(study, vnom, vth_sup)
    _write_figures(out / "figures.csv", figures)
    _say(f"paths: wrote {out}")
    return 0


def _path_corner(bench, corner, temp):
    """The benches of signoff/paths.toml run at the corner and temperature of the kit's typical Liberty file."""
    if corner != paths.CORNER or temp != paths.TEMP_C:
        raise ValueError(f"the {bench} bench runs at {paths.CORNER} and {paths.TEMP_C} C only, the corner and "
                         f"temperature of the kit's typical Liberty file that the paths are compared with, not at "
                         f"{corner} and {temp:g} C")


def bench_paths(config, corner, temp, vdd, header, workers, out):
    """Figures of the path rows, printed as name = value."""
    _path_corner("paths", corner, temp)
    kit, vnom, vth = _bench_thresholds(config, corner, temp, vdd, header, out)
    out = Path(out)
    vth_sup = devices.threshold_supply(vth)
    _say(f"paths bench at {corner}, {temp:g} C: V_th,sup {vth_sup:g} V, V_nom {vnom:g} V")
    study = paths.zero_shift(kit, vnom, [vnom, vth_sup], out, workers, devices.model_lines(kit, corner, header), say=_say)
    paths.write(study, out, vnom, vth_sup)
    _print_figures(paths.figures(study, vnom, vth_sup))
    return 0


def bench_shifted_cells(config, corner, temp, vdd, header, workers, out):
    """Figures of the shifted-cell row, printed as name = value."""
    from . import cellcheck

    _path_corner("shifted-cell", corner, temp)
    kit, vnom, vth = _bench_thresholds(config, corner, temp, vdd, header, out)
    vth_sup = devices.threshold_supply(vth)
    _say(f"shifted-cell bench at {corner}, {temp:g} C: V_th,sup {vth_sup:g} V")
    _print_figures(cellcheck.figures(kit, vth_sup, Path(out), devices.model_lines(kit, corner, header), workers,
                                     say=_say))
    return 0


def _montecarlo(config, kit, vnom, vth, out, workers, model_lines, quantile_folder=None, derate_liberty=None,
                argv=()):
    """The Monte Carlo study, with quantile_folder the fit and quantile step on it in the same pool, and with
    derate_liberty (the folder of the fresh Liberty files) the derate step after them."""
    vth_sup = devices.threshold_supply(vth)
    stress = devices.reference_thresholds(vth)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    scheduler = config.run["scheduler"]
    _say(f"montecarlo: V_th,sup {vth_sup:g} V, from {config.path}, "
         + (f"on the Dask scheduler at {scheduler}" if scheduler else f"on {workers} workers"))
    found, derates = None, None
    with spice.executor(scheduler, workers) as pool:
        result = montecarlo.study(config, kit, vnom, vth_sup, stress, out, pool, model_lines, say=_say)
        montecarlo.write(result, out)
        _say(f"montecarlo: wrote {out} in {result.wall_seconds:.0f} s")
        if quantile_folder is not None:
            fitted, found = quantiles.step(result.setup, result.plan, result.tables, result.comparisons, pool,
                                           quantile_folder, f"{config.path}", say=_say)
            if derate_liberty is not None:
                derates = _derates(config, kit, vnom, vth, derate_liberty, fitted.table,
                                   montecarlo_clock_transitions(result.setup), result.setup.contents.names,
                                   out / "derates", pool, model_lines, argv)
    return result, found, derates


def montecarlo_clock_transitions(setup_):
    """The path step's clock transition (20 % to 80 %) at each supply of a Monte Carlo setup."""
    found = {}
    for condition, timing in setup_.timings.items():
        value = timing.timing.edge * (paths.SLEW_HIGH - paths.SLEW_LOW)
        if condition.supply_V in found and not math.isclose(found[condition.supply_V], value, rel_tol=1e-9):
            raise ValueError(f"the Monte Carlo's clock edges differ between conditions at {condition.supply_V:g} V")
        found[condition.supply_V] = value
    return found


def _derates(config, kit, vnom, vth, liberty_folder, quantile_table, clock_transitions, names, out, pool, model_lines,
             argv):
    from . import derate

    made_by = f"ixtrap {' '.join(argv)} at commit {_git_commit()}"
    result = derate.study(config, kit, library_cells(kit), vnom, devices.threshold_supply(vth),
                          devices.reference_thresholds(vth), liberty_folder, quantile_table, clock_transitions, names,
                          out, pool, model_lines, made_by, say=_say)
    _say(f"derates: wrote {out} in {result.wall_seconds:.0f} s")
    return result


def _study_inputs(config, device_folder, montecarlo_folder, quantile_folder):
    """The kit, V_nom, the thresholds, the Monte Carlo's setup and its quantile table, which the derate and
    statistical steps read."""
    from . import derate

    kit = kits.find(config.kit["name"])
    vnom = kits.nominal_voltage(kit.typical_liberty)
    vth = devices.read_vth(Path(device_folder) / paths.CORNER / "vth.csv")
    setup_, _, _, _ = montecarlo.load(config, kit, vnom, devices.threshold_supply(vth),
                                      devices.reference_thresholds(vth), montecarlo_folder,
                                      devices.model_lines(kit, paths.CORNER))
    return kit, vnom, vth, setup_, derate.read_quantile_table(Path(quantile_folder) / "quantiles.csv")


def run_derates(config, device_folder, montecarlo_folder, quantile_folder, liberty_folder, out, argv):
    """The derate step on a Monte Carlo study and its quantiles, with the fresh Liberty files of its supplies."""
    from . import derate

    kit, vnom, vth, setup_, table = _study_inputs(config, device_folder, montecarlo_folder, quantile_folder)
    with spice.executor(config.run["scheduler"], spice.workers(config.run["workers"])) as pool:
        result = _derates(config, kit, vnom, vth, liberty_folder, table, montecarlo_clock_transitions(setup_),
                          setup_.contents.names, out, pool, devices.model_lines(kit, paths.CORNER), argv)
    found = derate.figures(result)
    _write_figures(Path(out) / "figures.csv", found)
    return 1 if found["derate_files_withheld"] else 0


def _statistical(config, kit, vnom, vth, liberty_folder, quantile_table, clock_transitions, names, out, pool,
                 model_lines, argv):
    from . import statistical

    made_by = f"ixtrap {' '.join(argv)} at commit {_git_commit()}"
    result = statistical.study(config, kit, library_cells(kit), vnom, devices.threshold_supply(vth),
                               devices.reference_thresholds(vth), liberty_folder, quantile_table, clock_transitions,
                               names, out, pool, model_lines, made_by, say=_say)
    _say(f"statistical: wrote {out} in {result.wall_seconds:.0f} s")
    return result


def run_statistical(config, device_folder, montecarlo_folder, quantile_folder, liberty_folder, out, argv):
    """The per-arc Monte Carlo over a sub-grid of every table and the statistical Liberty files, judged by OpenSTA's
    POCV against the quantiles of a Monte Carlo study."""
    from . import statistical

    kit, vnom, vth, setup_, table = _study_inputs(config, device_folder, montecarlo_folder, quantile_folder)
    with spice.executor(config.run["scheduler"], spice.workers(config.run["workers"])) as pool:
        result = _statistical(config, kit, vnom, vth, liberty_folder, table, montecarlo_clock_transitions(setup_),
                              setup_.contents.names, out, pool, devices.model_lines(kit, paths.CORNER), argv)
    found = statistical.figures(result)
    _write_figures(Path(out) / "figures.csv", found)
    return 1 if found["statistical_cells_left_out"] or found["statistical_failed_rows"] else 0


def run_montecarlo(config, device_folder, out):
    """The Monte Carlo step: every sample of the profile under every supply and condition."""
    kit = kits.find(config.kit["name"])
    vnom = kits.nominal_voltage(kit.typical_liberty)
    vth_path = Path(device_folder) / paths.CORNER / "vth.csv"
    result, _, _ = _montecarlo(config, kit, vnom, devices.read_vth(vth_path), out, spice.workers(config.run["workers"]),
                               devices.model_lines(kit, paths.CORNER))
    _write_figures(Path(out) / "figures.csv", montecarlo.figures(result))
    return 0


def run_quantiles(config, device_folder, montecarlo_folder, out):
    """The fit and quantile step on a Monte Carlo study that the Monte Carlo step wrote."""
    kit = kits.find(config.kit["name"])
    vnom = kits.nominal_voltage(kit.typical_liberty)
    vth = devices.read_vth(Path(device_folder) / paths.CORNER / "vth.csv")
    setup_, plan, tables, comparisons = montecarlo.load(
        config, kit, vnom, devices.threshold_supply(vth), devices.reference_thresholds(vth), montecarlo_folder,
        devices.model_lines(kit, paths.CORNER))
    scheduler = config.run["scheduler"]
    with spice.executor(scheduler, spice.workers(config.run["workers"])) as pool:
        _, found = quantiles.step(setup_, plan, tables, comparisons, pool, out, f"{config.path}", say=_say)
    return 1 if found["fit_misses"] else 0


def bench_montecarlo(config, corner, temp, vdd, header, workers, liberty_folder, out, argv, derates=False,
                     statistical_step=False):
    """Figures of the Monte Carlo and quantile rows, printed as name = value; with derates, the derate step too, and
    with statistical_step the per-arc Monte Carlo over the sub-grid and the statistical Liberty files, each on the
    fresh Liberty files under liberty_folder, and their figures."""
    from . import derate, statistical

    _path_corner("Monte Carlo", corner, temp)
    kit, vnom, vth = _bench_thresholds(config, corner, temp, vdd, header, out)
    liberty = liberty_folder if derates else None
    model_lines = devices.model_lines(kit, corner, header)
    result, found, derates = _montecarlo(config, kit, vnom, vth, Path(out), workers, model_lines,
                                         Path(out) / "quantiles", liberty, argv)
    figures = {**montecarlo.figures(result), **found}
    if derates is not None:
        figures.update(derate.figures(derates))
        _derate_reasons(derates)
    if statistical_step:
        table = derate.read_quantile_table(Path(out) / "quantiles" / "quantiles.csv")
        with spice.executor(config.run["scheduler"], workers) as pool:
            found = _statistical(config, kit, vnom, vth, liberty_folder, table,
                                 montecarlo_clock_transitions(result.setup), result.setup.contents.names,
                                 Path(out) / "statistical", pool, model_lines, argv)
        figures.update(statistical.figures(found))
    _print_figures(figures)
    return 0


def _derate_reasons(result):
    """Print why the chain's derated arrival lies further from its tail points than a one-cell path's."""
    arrivals = result.arrivals
    for (supply, condition), mine in arrivals.groupby(["supply_V", "condition"]):
        chain = mine[mine["path"] == "chain"]
        one_cell = mine[mine["path"] != "chain"]
        if chain.empty or one_cell.empty:
            continue
        late = chain[chain["side"] == "late"]["error_pct"].max()
        early = chain[chain["side"] == "early"]["error_pct"].min()
        _say(f"derates at {supply:g} V, {condition}: the chain's derated arrival is {late:+.1f} % late and "
             f"{early:+.1f} % early of its tail points, against at most "
             f"{one_cell['error_pct'].abs().max():.1f} % on a one-cell path, because each cell's derate takes its "
             "own stage at that stage's tail while the stages of the chain shift nearly independently, so their "
             "tails do not add")


def _git_commit():
    import subprocess

    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True,
                              cwd=Path(__file__).resolve().parent.parent).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit"
    return head


def library_cells(kit):
    """The kit netlists of the Liberty step's own cells: those of the path design and sg13g2_inv_1."""
    from . import liberty

    outside = [name for name in opensta.design_cells() if name not in liberty.CELLS]
    if outside:
        raise ValueError(f"{opensta.DESIGN}: {', '.join(outside)} not among the Liberty cells (liberty.CELLS)")
    return netlist.read_cells(kit.file(kit.cell_netlist), liberty.CELLS)


def run_liberty(config, device_folder, out, workers, argv):
    """The Liberty step: the seven cells characterised at each supply of [liberty], written, read back by OpenSTA
    and mapped by Yosys."""
    from . import characterise, liberty

    profile = config.liberty_profile()
    started = time.perf_counter()
    out = Path(out)
    kit, vnom = _kit_at_nominal(config, None)
    vth_path = Path(device_folder) / paths.CORNER / "vth.csv" if device_folder else None
    if vth_path is not None and vth_path.is_file():
        vth = devices.read_vth(vth_path)
    else:
        vth = devices.measure_thresholds(kit, paths.CORNER, paths.TEMP_C, config.devices, vnom, out / "thresholds")
    vth_sup = devices.threshold_supply(vth)
    supplies = [round(factor * vth_sup, 3) for factor in profile["supply_factors"]]
    if profile["nominal"] and vnom not in supplies:
        supplies.append(vnom)
    cells = library_cells(kit)
    model_lines = devices.model_lines(kit, paths.CORNER)
    # Run the supplies side by side on one pool, so that one supply's long flip-flop runs overlap the other's
    def one(supply, pool):
        begun = time.perf_counter()
        result = characterise.characterise_supply(kit, cells, supply, out / "runs" / paths.label(supply), model_lines,
                                                  pool, say=_say)
        made_by = [f"ixtrap {' '.join(argv)} at commit {_git_commit()}",
                   f"supply {supply:g} V ({'V_nom' if supply == vnom else f'{supply / vth_sup:g} V_th,sup'}, "
                   f"V_th,sup {vth_sup:g} V), corner {paths.CORNER}, {paths.TEMP_C:g} C, zero shift",
                   f"characterised in ngspice on the kit's cell netlist {kit.cell_netlist.name}"]
        timings = characterise.constraint_timings(kit, supply, result.transitions,
                                                  out / "runs" / paths.label(supply) / "constraints", model_lines,
                                                  max(1, workers // len(supplies)), say=_say)
        view = characterise.library(kit, cells, result, made_by, timings)
        path = liberty.write(view, out / f"{view.name}.lib")
        liberty.read_check(path)
        counts = liberty.map_check(path, liberty.DESIGN, out / "yosys" / paths.label(supply))
        _say(f"liberty: wrote {path}, read by OpenSTA, mapped by Yosys to {sum(counts.values())} cells, "
             f"in {time.perf_counter() - begun:.0f} s")
        return characterise.summary_rows(result)

    from concurrent.futures import ThreadPoolExecutor

    rows = []
    with spice.executor(config.run["scheduler"], workers) as pool:
        with ThreadPoolExecutor(max_workers=len(supplies)) as threads:
            for found in threads.map(lambda supply: one(supply, pool), supplies):
                rows += found
    characterise.write_summary(rows, out / "groups.csv")
    _say(f"liberty: {len(supplies)} supplies in {time.perf_counter() - started:.0f} s")
    return 0


def bench_liberty(config, corner, temp, vdd, header, workers, liberty_folder, out):
    """Figures of the project's own rows on the written Liberty file of one supply, printed as name = value:
    whole timed paths against the composed decks, OpenSTA's reading, Yosys's mapping, and the second checks of
    leakage and energy."""
    from . import characterise, constraints, liberty, timed, viewcheck

    _path_corner("Liberty", corner, temp)
    if vdd is None:
        raise ValueError("the Liberty bench needs --vdd, the supply of the file that it judges")
    kit, vnom = _kit_at_nominal(config, None)
    out = Path(out)
    path = Path(liberty_folder) / f"ixtrap_sg13g2_tt_{characterise.label(vdd)}_25C.lib"
    if not path.is_file():
        raise ValueError(f"missing Liberty file {path}; run ixtrap liberty first")
    model_lines = devices.model_lines(kit, corner, header)
    cells = library_cells(kit)
    figures = {}

    # Read the file and map the free-logic design with it
    figures["opensta_cells_read"] = len(liberty.read_check(path))
    counts = liberty.map_check(path, liberty.DESIGN, out / "yosys")
    figures["yosys_cells_mapped"] = len([name for name in liberty.CELLS if counts.get(name)])

    # Time every path with the file and compare with the composed decks at zero shift
    supplies = sorted({vnom, vdd})
    study = paths.zero_shift(kit, vnom, supplies, out / "paths", workers, model_lines, say=_say)
    clock_ns = study.timings[vdd].edge * (paths.SLEW_HIGH - paths.SLEW_LOW) * 1e9
    found = timed.arrivals(path, clock_ns, out / "timed")
    rows = timed.errors(found, study.composed[vdd], vdd)
    rows.to_csv(out / "timed_paths.csv", index=False, float_format="%.6g")
    worst = timed.worst(rows)
    _say(f"liberty bench: worst timed path {worst['path']} {worst['edge']}, {worst['opensta_ns']:.5g} ns against "
         f"{worst['deck_ns']:.5g} ns ({worst['error_pct']:+.2f} %), clock transition {clock_ns:.4g} ns")
    figures["timed_path_error_pct"] = abs(float(worst["error_pct"]))

    # Second checks of leakage and energy
    leakage = viewcheck.leakage_check(kit, cells, vdd, out / "leakage", model_lines)
    energy = viewcheck.energy_check(kit, cells, vdd, out / "energy", model_lines)
    figures["leakage_hand_error_pct"] = abs(leakage["error_pct"])
    figures["energy_second_error_pct"] = abs(energy["error_pct"])

    # The setup at the middle transition of both pins by a second criterion, a 10 % push-out of clock-to-Q
    transition = characterise.provisional_transition(vdd)
    pushout = constraints.setup_pushout_check(kit, vdd, transition, transition, out / "pushout", model_lines,
                                              workers=workers, say=_say)
    figures["setup_pushout_ratio"] = pushout["setup_pushout_ratio"]
    _print_figures(figures)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ixtrap")
    commands = parser.add_subparsers(dest="command", required=True)

    step = commands.add_parser("devices", help="run the device array at every configured corner")
    step.add_argument("--config", default="configs/example.toml")
    step.add_argument("--out", default="build/devices")
    step.add_argument("--corner", action="append")

    sampler = commands.add_parser("sampler", help="the sampler's law and seeded shifts of the array devices")
    sampler.add_argument("--config", default="configs/example.toml")
    sampler.add_argument("--devices", default="build/devices", help="output folder of the device step")
    sampler.add_argument("--corner", default="tt")
    sampler.add_argument("--out", default="build/sampler")

    study = commands.add_parser("pairs", help="the matched-pair study on the virtual array")
    study.add_argument("--config", default="configs/example.toml")
    study.add_argument("--devices", default="build/devices", help="output folder of the device step")
    study.add_argument("--out", default="build/pairs")

    timing = commands.add_parser("paths", help="the path step: OpenSTA's export and composed decks at zero shift")
    timing.add_argument("--config", default="configs/example.toml")
    timing.add_argument("--devices", default="build/devices", help="output folder of the device step")
    timing.add_argument("--out", default="build/paths")

    carlo = commands.add_parser("montecarlo", help="the Monte Carlo of the path decks over samples, supplies and conditions")
    carlo.add_argument("--config", default="configs/example.toml")
    carlo.add_argument("--devices", default="build/devices", help="output folder of the device step")
    carlo.add_argument("--out", default="build/montecarlo")

    views = commands.add_parser("liberty", help="characterise the seven cells into a Liberty file per supply")
    views.add_argument("--config", default="configs/example.toml")
    views.add_argument("--devices", default="", help="output folder of the device step; without it the thresholds "
                       "are swept at tt in the output folder")
    views.add_argument("--out", default="build/liberty")
    views.add_argument("--workers", type=int, default=0, help="ngspice sessions at once; 0 gives one per core")

    fitting = commands.add_parser("quantiles", help="the delay-versus-shift fit, quantiles and histograms")
    fitting.add_argument("--config", default="configs/example.toml")
    fitting.add_argument("--devices", default="build/devices", help="output folder of the device step")
    fitting.add_argument("--montecarlo", default="build/montecarlo", help="output folder of the Monte Carlo step")
    fitting.add_argument("--out", default="build/quantiles")

    derating = commands.add_parser("derates", help="per-arc Monte Carlo of the cells and the SDC derate files")
    derating.add_argument("--config", default="configs/example.toml")
    derating.add_argument("--devices", default="build/devices", help="output folder of the device step")
    derating.add_argument("--montecarlo", default="build/montecarlo", help="output folder of the Monte Carlo step")
    derating.add_argument("--quantiles", default="build/quantiles", help="output folder of the quantile step")
    derating.add_argument("--liberty", default="build/liberty", help="folder of the fresh Liberty files")
    derating.add_argument("--out", default="build/derates")

    tables = commands.add_parser("statistical", help="per-arc Monte Carlo over a sub-grid of every table and the "
                                 "statistical Liberty files")
    tables.add_argument("--config", default="configs/example.toml")
    tables.add_argument("--devices", default="build/devices", help="output folder of the device step")
    tables.add_argument("--montecarlo", default="build/montecarlo", help="output folder of the Monte Carlo step")
    tables.add_argument("--quantiles", default="build/quantiles", help="output folder of the quantile step")
    tables.add_argument("--liberty", default="build/liberty", help="folder of the fresh Liberty files")
    tables.add_argument("--out", default="build/statistical")

    flow = commands.add_parser("run", help="run every built step of the flow")
    flow.add_argument("--config", default="configs/example.toml")
    flow.add_argument("--out", default="build")

    bench = commands.add_parser("bench", help="print the figures of a signoff bench")
    bench.add_argument("name", choices=["devices", "sampler", "pairs", "paths", "montecarlo", "shifted-cells",
                                        "liberty"])
    bench.add_argument("--liberty", default="build/liberty/ci",
                       help="folder of the fresh Liberty files for the liberty bench and the Monte Carlo bench's derates")
    bench.add_argument("--derates", action="store_true",
                       help="run the derate step of [derates] after the Monte Carlo bench's quantiles")
    bench.add_argument("--statistical", action="store_true",
                       help="run the statistical step of [statistical] after the Monte Carlo bench's quantiles")
    bench.add_argument("--config", default="configs/ci.toml")
    bench.add_argument("--corner")
    bench.add_argument("--temp", type=float, default=None)
    bench.add_argument("--vdd", type=float, default=None)
    bench.add_argument("--header", default=None)
    bench.add_argument("--out", required=True)
    bench.add_argument("--workers", type=int, default=0, help="sampler, pairs and paths bench workers; 0 gives one per core")

    arguments = parser.parse_args(argv)
    try:
        config = configuration.load(arguments.config)
        if arguments.command == "devices":
            missed = run_devices(config, arguments.out, arguments.corner)
            return 1 if missed else 0
        if arguments.command == "sampler":
            return run_sampler(config, arguments.devices, arguments.out, arguments.corner)
        if arguments.command == "pairs":
            return run_pairs(config, arguments.devices, arguments.out)
        if arguments.command == "paths":
            return run_paths(config, arguments.devices, arguments.out)
        if arguments.command == "montecarlo":
            return run_montecarlo(config, arguments.devices, arguments.out)
        if arguments.command == "liberty":
            return run_liberty(config, arguments.devices, arguments.out, spice.workers(arguments.workers),
                               sys.argv[1:] if argv is None else argv)
        if arguments.command == "quantiles":
            return run_quantiles(config, arguments.devices, arguments.montecarlo, arguments.out)
        if arguments.command == "derates":
            return run_derates(config, arguments.devices, arguments.montecarlo, arguments.quantiles, arguments.liberty,
                               arguments.out, sys.argv[1:] if argv is None else argv)
        if arguments.command == "statistical":
            return run_statistical(config, arguments.devices, arguments.montecarlo, arguments.quantiles,
                                   arguments.liberty, arguments.out, sys.argv[1:] if argv is None else argv)
        if arguments.command == "run":
            built = Path(arguments.out)
            missed = run_devices(config, built / "devices")
            if missed:
                return 1
            status = run_sampler(config, built / "devices", built / "sampler")
            if status:
                return status
            if config.pairs is not None:
                status = run_pairs(config, built / "devices", built / "pairs")
                if status:
                    return status
            status = run_paths(config, built / "devices", built / "paths")
            if status or config.montecarlo is None:
                return status
            status = run_montecarlo(config, built / "devices", built / "montecarlo")
            if status:
                return status
            status = run_quantiles(config, built / "devices", built / "montecarlo", built / "quantiles")
            if status or config.liberty is None:
                return status
            status = run_liberty(config, built / "devices", built / "liberty", spice.workers(config.run["workers"]),
                                 sys.argv[1:] if argv is None else argv)
            if status:
                return status

            # Both views run whatever the other withholds, and the flow ends with the worse status
            found = []
            if config.derates is not None:
                found.append(run_derates(config, built / "devices", built / "montecarlo", built / "quantiles",
                                         built / "liberty", built / "derates", sys.argv[1:] if argv is None else argv))
            if config.statistical is not None:
                found.append(run_statistical(config, built / "devices", built / "montecarlo", built / "quantiles",
                                             built / "liberty", built / "statistical",
                                             sys.argv[1:] if argv is None else argv))
            return max(found, default=0)
        if arguments.name == "sampler":
            return bench_sampler(config, spice.workers(arguments.workers), arguments.out)
        if arguments.corner is None:
            parser.error(f"bench {arguments.name} needs --corner")
        temp = config.kit["temp_C"] if arguments.temp is None else arguments.temp
        if arguments.name == "paths":
            return bench_paths(config, arguments.corner, temp, arguments.vdd, arguments.header,
                               spice.workers(arguments.workers), arguments.out)
        if arguments.name == "shifted-cells":
            return bench_shifted_cells(config, arguments.corner, temp, arguments.vdd, arguments.header,
                                       spice.workers(arguments.workers), arguments.out)
        if arguments.name == "liberty":
            return bench_liberty(config, arguments.corner, temp, arguments.vdd, arguments.header,
                                 spice.workers(arguments.workers), arguments.liberty, arguments.out)
        if arguments.name == "montecarlo":
            return bench_montecarlo(config, arguments.corner, temp, arguments.vdd, arguments.header,
                                    spice.workers(arguments.workers), arguments.liberty, arguments.out,
                                    sys.argv[1:] if argv is None else argv, arguments.derates, arguments.statistical)
        if arguments.name == "pairs":
            return bench_pairs(config, arguments.corner, temp, arguments.vdd, arguments.header,
                               spice.workers(arguments.workers), arguments.out)
        return bench_devices(config, arguments.corner, temp, arguments.vdd, arguments.header, arguments.out)
    except ERRORS as error:
        _say(f"ixtrap: {error}")
        return 2


if __name__ == "__main__":
    sys.exit(main())
