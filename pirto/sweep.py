"""Device table sweeps with ngspice"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pirto import __version__
from pirto.kit import CORNERS, KIT, SPICE_INIT, TEMPS_C, device, kit_version, model_library

FORMAT = 1
GENERATOR = f"pirto tables (pirto/sweep.py), pirto {__version__}"

# grid of the operating-point tables
WIDTH_UM = 10.0
DIFFUSION_UM = 0.29
# the kit bins the 5 V devices at 0.5, 0.6, 0.8, 1, 2, 4 and 8 um
LENGTHS_UM = (0.5, 0.6, 0.8, 1.0, 2.0, 4.0, 8.0)
VGS_STEP_V = 0.025
VGS_V = tuple(round(index * VGS_STEP_V, 3) for index in range(145))
VDS_V = (0.05, 0.1, 0.2, 0.3, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 3.6)
VSB_V = (0.0, 0.5, 1.0, 1.5, 2.0)

# coarser grid of the noise tables; its drain voltages are among those above
NOISE_VGS_V = tuple(round(0.1 * index, 3) for index in range(2, 37))
NOISE_VDS_V = (0.05, 0.2, 0.5, 1.0, 2.0, 3.6)
NOISE_FREQ_HZ = (1e3, 4e4)

QUANTITIES = (
    ("id_a", "A", "drain current"),
    ("gm_s", "S", "gate transconductance"),
    ("gds_s", "S", "output conductance"),
    ("gmb_s", "S", "body transconductance"),
    ("vth_v", "V", "threshold voltage as BSIM4 reports it, with body bias"),
    ("vdsat_v", "V", "saturation voltage"),
    ("cgg_f", "F", "gate capacitance, intrinsic and overlaps"),
    ("cgd_f", "F", "gate-drain capacitance, intrinsic and overlap"),
    ("cdd_f", "F", "drain capacitance, intrinsic, overlap and junction"),
    ("ft_hz", "Hz", "gm_s / (2 pi cgg_f)"),
)
NOISE_QUANTITIES = (
    ("noise_1k_v_rthz", "V/rtHz", "input-referred noise density at 1 kHz, from .noise"),
    ("noise_40k_v_rthz", "V/rtHz", "input-referred noise density at 40 kHz, from .noise"),
)

# stored precision, so that the whole set stays small; the threshold sets the alignment
MANTISSA_BITS = {"id_a": 11, "gm_s": 11, "gds_s": 10, "gmb_s": 10, "vth_v": 14, "vdsat_v": 9,
                 "cgg_f": 9, "cgd_f": 9, "cdd_f": 9, "ft_hz": 9}
NOISE_MANTISSA_BITS = 10

# operating-point parameters read from the BSIM4 instance
RAW = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgso", "cgdo", "cgbo", "cgd", "cdd",
       "capbd")

# mismatch samples of single devices at tt and 27 C
MISMATCH_SAMPLES = 200
MISMATCH_SIZES_UM = ((2.0, 0.5), (2.0, 2.0), (4.0, 4.0), (8.0, 8.0), (10.0, 10.0))
MISMATCH_VGS_V = 1.3
MISMATCH_VDS_V = 1.0
MISMATCH_SEED = 3100


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    kind: str
    device: str
    corner: str
    temp_c: int
    lengths_um: tuple = ()
    size_um: tuple = ()
    seed: int = 0

    @property
    def name(self):
        if self.kind == "mismatch":
            width, length = self.size_um
            return f"{self.device}_mismatch_w{width:g}_l{length:g}"
        return f"{self.device}_{self.corner}_{self.temp_c}C_{self.kind}"


def table_name(device_name, corner, temp_c):
    return f"{device_name}/{corner}_{temp_c}C.npz"


def _instance(device_name, index, drain, gate, bulk, length_um, width_um=WIDTH_UM):
    model = device(device_name).model
    diffusion = width_um * DIFFUSION_UM
    perimeter = 2 * (width_um + DIFFUSION_UM)
    return (f"X{index} {drain} {gate} 0 {bulk} {model} w={width_um:g} l={length_um:g} "
            f"ad={diffusion:g} as={diffusion:g} pd={perimeter:g} ps={perimeter:g}")


def _header_lines(run, gate):
    sign = device(run.device).polarity
    lines = [f"* pirto tables: {run.device} {run.kind} at {run.corner}, {run.temp_c} C",
             f".lib {model_library()} {run.corner}",
             f".temp {run.temp_c}",
             gate,
             "VD d 0 0"]
    lines += [f"VB{index} b{index} 0 {-sign * vsb:g}" for index, vsb in enumerate(VSB_V)]
    return lines


def _grid_instances(run):
    # one device per length and body bias
    return [(length, bias) for length in run.lengths_um for bias in range(len(VSB_V))]


def _probe(device_name, index, parameter):
    return f"@m.x{index}.m{device(device_name).model}[{parameter}]"


def dc_deck(run):
    sign = device(run.device).polarity
    lines = _header_lines(run, "VG g 0 0")
    instances = _grid_instances(run)
    for index, (length, bias) in enumerate(instances):
        lines.append(_instance(run.device, index, "d", "g", f"b{bias}", length))

    probes = [_probe(run.device, index, parameter)
              for index in range(len(instances)) for parameter in RAW]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
              "save " + " ".join(probes)]

    stop = sign * VGS_V[-1]
    step = sign * VGS_STEP_V
    for index, vds in enumerate(VDS_V):
        lines += ["", f"* gate sweep at |VDS| = {vds:g} V",
                  f"alter VD dc={sign * vds:g}",
                  f"dc VG 0 {stop:g} {step:g}",
                  f"wrdata dc_{index:02d}.txt " + " ".join(probes),
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", probes


def noise_deck(run):
    sign = device(run.device).polarity
    lines = _header_lines(run, "VG g 0 dc 0 ac 1")

    # the drain current of each device is read as a voltage through a 1 Ohm transresistance
    instances = _grid_instances(run)
    for index, (length, bias) in enumerate(instances):
        lines.append(f"VM{index} d d{index} 0")
        lines.append(_instance(run.device, index, f"d{index}", "g", f"b{bias}", length))
        lines.append(f"H{index} o{index} 0 VM{index} 1")

    lines += [".control"]
    first, last = NOISE_FREQ_HZ
    for gate_index, vgs in enumerate(NOISE_VGS_V):
        for drain_index, vds in enumerate(NOISE_VDS_V):
            lines += ["", f"* bias {vgs:g} V, {vds:g} V",
                      f"alter VG dc={sign * vgs:g}", f"alter VD dc={sign * vds:g}"]
            for index in range(len(instances)):
                lines += [f"noise v(o{index}) VG lin 2 {first:g} {last:g}",
                          "setplot previous",
                          "let low = inoise_spectrum[0]",
                          "let high = inoise_spectrum[1]",
                          f'echo "noise {index} {gate_index} {drain_index} $&low $&high"',
                          "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", len(instances)


def mismatch_deck(run, gate_shifts_v=None):
    sign = device(run.device).polarity
    width, length = run.size_um
    shifts = gate_shifts_v if gate_shifts_v is not None else np.zeros(MISMATCH_SAMPLES)
    lines = [f"* pirto tables: {run.device} mismatch, W = {width:g} um, L = {length:g} um",
             f".lib {model_library()} tt_mm",
             f".option seed={run.seed}",
             ".temp 27",
             f"VD d 0 {sign * MISMATCH_VDS_V:g}"]

    # each sample has its own gate source, so a second run can hold every overdrive equal
    for index in range(MISMATCH_SAMPLES):
        gate = sign * (MISMATCH_VGS_V + shifts[index])
        lines.append(f"VG{index} g{index} 0 {gate:.9g}")
        lines.append(_instance(run.device, index, "d", f"g{index}", "0", length, width))
    lines += [".control", "op"]
    for index in range(MISMATCH_SAMPLES):
        for parameter in ("vth", "id", "gm"):
            lines.append(f"let {parameter}{index} = {_probe(run.device, index, parameter)}")
        lines.append(f'echo "sample {index} $&vth{index} $&id{index} $&gm{index}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(folder, deck, name="run"):
    if not shutil.which("ngspice"):
        raise SweepError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    (folder / ".spiceinit").write_text("\n".join(SPICE_INIT) + "\n")
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SweepError(f"ngspice exited with {result.returncode}")

    # ngspice carries on after most errors in a control block, so any error line fails the run
    errors = [line for line in (result.stdout + result.stderr).splitlines()
              if re.match(r"\s*(error|fatal)", line, re.I)]
    if errors:
        raise SweepError(f"ngspice reported: {errors[0].strip()}")
    return result.stdout


def _number(token, where):
    try:
        return float(token)
    except ValueError:
        raise SweepError(f"{where}: unparsable value {token!r}") from None


def parse_dc(folder, run, probes):
    count = len(run.lengths_um) * len(VSB_V)
    raw = np.empty((len(RAW), count, len(VGS_V), len(VDS_V)))
    for drain_index in range(len(VDS_V)):
        path = folder / f"dc_{drain_index:02d}.txt"
        if not path.is_file():
            raise SweepError(f"{path.name} was not written")
        lines = path.read_text().splitlines()
        names = lines[0].split()
        if names[1:] != probes:
            raise SweepError(f"{path.name}: columns are not the probes asked for")
        rows = lines[1:]
        if len(rows) != len(VGS_V):
            raise SweepError(f"{path.name}: {len(rows)} rows, expected {len(VGS_V)}")
        for gate_index, line in enumerate(rows):
            words = line.split()
            if len(words) != len(probes) + 1:
                raise SweepError(f"{path.name} row {gate_index + 1}: {len(words)} columns")
            gate = abs(_number(words[0], path.name))
            if abs(gate - VGS_V[gate_index]) > 1e-6:
                raise SweepError(f"{path.name} row {gate_index + 1}: gate at {gate} V")
            values = [_number(word, path.name) for word in words[1:]]
            raw[:, :, gate_index, drain_index] = np.reshape(values, (count, len(RAW))).T

    parameter = {name: raw[index] for index, name in enumerate(RAW)}
    cgg = parameter["cgg"] + parameter["cgso"] + parameter["cgdo"] + parameter["cgbo"]
    quantities = [
        parameter["id"],
        parameter["gm"],
        parameter["gds"],
        parameter["gmbs"],
        parameter["vth"],
        parameter["vdsat"],
        cgg,
        -parameter["cgd"] + parameter["cgdo"],
        parameter["cdd"] + parameter["cgdo"] + parameter["capbd"],
        parameter["gm"] / (2 * math.pi * cgg),
    ]

    # (instance, vgs, vds) to (length, vgs, vds, vsb)
    shape = (len(run.lengths_um), len(VSB_V), len(VGS_V), len(VDS_V))
    return np.stack([np.moveaxis(np.reshape(q, shape), 1, 3) for q in quantities])


def _tagged(stdout, tag, fields):
    """Words of each printed line that starts with tag, which must hold exactly fields more"""
    for line in stdout.splitlines():
        if not line.startswith(tag):
            continue
        words = line.split()
        if words[0] != tag or len(words) != fields + 1:
            raise SweepError(f"unparsable line {line!r}")
        yield line, words[1:]


def _index(word, line):
    if not word.isdigit():
        raise SweepError(f"unparsable line {line!r}")
    return int(word)


def parse_noise(stdout, run, count):
    values = np.full((len(NOISE_FREQ_HZ), count, len(NOISE_VGS_V), len(NOISE_VDS_V)), np.nan)
    seen = np.zeros((count, len(NOISE_VGS_V), len(NOISE_VDS_V)), dtype=bool)
    for line, words in _tagged(stdout, "noise", 5):
        index, gate_index, drain_index = (_index(word, line) for word in words[:3])
        if index >= count or gate_index >= len(NOISE_VGS_V) or drain_index >= len(NOISE_VDS_V):
            raise SweepError(f"line {line!r} is outside the grid")
        if seen[index, gate_index, drain_index]:
            raise SweepError(f"line {line!r} repeats a point")
        seen[index, gate_index, drain_index] = True
        for frequency_index, token in enumerate(words[3:]):
            values[frequency_index, index, gate_index, drain_index] = _number(token, "noise")
    if not seen.all():
        raise SweepError(f"{int((~seen).sum())} noise points were not printed")

    # negative or NaN densities are model artefacts and are never used as numbers
    values[~(values > 0)] = np.nan
    shape = (len(NOISE_FREQ_HZ), len(run.lengths_um), len(VSB_V), len(NOISE_VGS_V),
             len(NOISE_VDS_V))
    return np.moveaxis(np.reshape(values, shape), 2, 4)


def parse_mismatch(stdout):
    samples = {}
    for line, words in _tagged(stdout, "sample", 4):
        index = _index(words[0], line)
        if index in samples or index >= MISMATCH_SAMPLES:
            raise SweepError(f"line {line!r} repeats a sample or is out of range")
        samples[index] = [_number(token, "mismatch") for token in words[1:]]
    if len(samples) != MISMATCH_SAMPLES:
        raise SweepError(f"{len(samples)} mismatch samples printed, expected {MISMATCH_SAMPLES}")
    vth, current, gm = np.array([samples[index] for index in range(MISMATCH_SAMPLES)]).T
    if not (np.all(np.isfinite(vth)) and np.all(current > 0) and np.all(gm > 0)):
        raise SweepError("a mismatch sample has no valid threshold, current or gm")
    return vth, current, gm


def mismatch_statistics(first, second):
    """Threshold, current and beta spread from two runs of the same samples

    The second run shifts each gate by the sample's own threshold shift, so
    that every sample sees the same overdrive and its current differs only by
    its beta."""
    vth, current, gm = first
    vth_again, current_equal, _ = second
    # the reported threshold moves by a few uV with the bias, far less than its spread
    if np.max(np.abs(vth_again - vth)) > 0.01 * np.std(vth):
        raise SweepError("the second mismatch run drew other samples than the first")
    beta_shift = current_equal / np.mean(current_equal) - 1
    return {"sigma_vth_v": float(np.std(vth, ddof=1)),
            "sigma_id_rel": float(np.std(current / np.mean(current) - 1, ddof=1)),
            "sigma_beta_rel": float(np.std(beta_shift, ddof=1)),
            "beta_vth_correlation": float(np.corrcoef(beta_shift, vth)[0, 1]),
            "gm_id": float(np.mean(gm) / np.mean(current)),
            "vth_mean_v": float(np.mean(vth))}


def pelgrom_fit(areas_um2, sigmas):
    """Fit sigma = A / sqrt(2 W L) through the origin; A is the coefficient of a pair difference"""
    areas = np.asarray(areas_um2, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    if areas.size < 2 or areas.shape != sigmas.shape or np.any(areas <= 0):
        raise SweepError("a Pelgrom fit needs two or more sizes with positive areas")
    x = 1 / np.sqrt(areas)
    single = float(np.sum(x * sigmas) / np.sum(x * x))
    residual = float(np.sqrt(np.mean((sigmas / (single * x) - 1) ** 2)))
    return math.sqrt(2) * single, residual


def ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    match = re.search(r"ngspice-\S+", result.stdout)
    if result.returncode != 0 or not match:
        raise SweepError("ngspice -v printed no version")
    return match.group(0)


def _common_header():
    return {"format": FORMAT,
            "generator": GENERATOR,
            "ngspice": ngspice_version(),
            "kit": KIT,
            "kit_version": kit_version(),
            "kit_path": str(model_library())}


def table_header(run, dc_nan, noise_nan_points):
    header = _common_header()
    header.update({
        "library_section": run.corner,
        "device": run.device,
        "model": device(run.device).model,
        "corner": run.corner,
        "temp_c": run.temp_c,
        "width_um": WIDTH_UM,
        "nf": 1,
        "diffusion_um": DIFFUSION_UM,
        "storage": "float32 rounded to mantissa_bits, stored as four byte planes",
        "mantissa_bits": {**MANTISSA_BITS, "noise": NOISE_MANTISSA_BITS},
        "bias": "source-referred magnitudes: vgs, vds and vsb (reverse) in V",
        "grid": {"length_um": list(run.lengths_um), "vgs_v": list(VGS_V), "vds_v": list(VDS_V),
                 "vsb_v": list(VSB_V)},
        "noise_grid": {"length_um": list(run.lengths_um), "vgs_v": list(NOISE_VGS_V),
                       "vds_v": list(NOISE_VDS_V), "vsb_v": list(VSB_V),
                       "freq_hz": list(NOISE_FREQ_HZ)},
        "quantities": [{"name": n, "unit": u, "about": a} for n, u, a in QUANTITIES],
        "noise_quantities": [{"name": n, "unit": u, "about": a} for n, u, a in NOISE_QUANTITIES],
        "nan_count": dc_nan,
        "noise_nan_count": len(noise_nan_points),
        "noise_nan_points": noise_nan_points,
    })
    return header


def _noise_nan_points(noise, lengths):
    points = []
    for frequency, length, gate, drain, body in zip(*np.nonzero(np.isnan(noise))):
        points.append({"freq_hz": NOISE_FREQ_HZ[frequency], "length_um": lengths[length],
                       "vgs_v": NOISE_VGS_V[gate], "vds_v": NOISE_VDS_V[drain],
                       "vsb_v": VSB_V[body]})
    return points


def _round(values, bits):
    words = np.ascontiguousarray(values, dtype=np.float32).view(np.uint32).copy()
    finite = np.isfinite(values)
    drop = 23 - bits
    mask = np.uint32((0xFFFFFFFF << drop) & 0xFFFFFFFF)
    words[finite] = (words[finite] + np.uint32(1 << (drop - 1))) & mask
    return words.view(np.float32)


def pack(values, bits):
    """Round each quantity to its mantissa bits and split into byte planes for deflate"""
    rounded = np.stack([_round(part, count) for part, count in zip(values, bits)])
    return np.ascontiguousarray(rounded.view(np.uint8).reshape(-1, 4).T)


def unpack(planes, shape):
    planes = np.asarray(planes)
    count = int(np.prod(shape))
    if planes.dtype != np.uint8 or planes.shape != (4, count):
        raise ValueError(f"byte planes of shape {planes.shape}, expected (4, {count})")
    return np.ascontiguousarray(planes.T).view(np.float32).reshape(shape)


def write_table(path, run, values, noise):
    dc_nan = int(np.isnan(values).sum())
    header = table_header(run, dc_nan, _noise_nan_points(noise, run.lengths_um))
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "wb") as stream:
        np.savez_compressed(
            stream,
            header=np.array(json.dumps(header, indent=1)),
            length_um=np.array(run.lengths_um),
            vgs_v=np.array(VGS_V),
            vds_v=np.array(VDS_V),
            vsb_v=np.array(VSB_V),
            values=pack(values, [MANTISSA_BITS[name] for name, _, _ in QUANTITIES]),
            values_shape=np.array(values.shape),
            noise_vgs_v=np.array(NOISE_VGS_V),
            noise_vds_v=np.array(NOISE_VDS_V),
            noise_freq_hz=np.array(NOISE_FREQ_HZ),
            noise=pack(noise, [NOISE_MANTISSA_BITS] * len(NOISE_QUANTITIES)),
            noise_shape=np.array(noise.shape),
        )
    return header


def write_mismatch(path, results):
    header = _common_header()
    header.update({
        "library_section": "tt_mm",
        "temp_c": 27,
        "samples": MISMATCH_SAMPLES,
        "bias": {"vgs_v": MISMATCH_VGS_V, "vds_v": MISMATCH_VDS_V, "vsb_v": 0.0},
        "convention": "a_vt and a_beta are Pelgrom coefficients of a pair difference, "
                      "sigma(dVth) = a_vt / sqrt(W L); a single device has 1/sqrt(2) of it",
        "devices": {},
    })
    arrays = {}
    for name, sizes in results.items():
        areas = [width * length for (width, length), _ in sizes]
        vth = [statistics["sigma_vth_v"] for _, statistics in sizes]
        beta = [statistics["sigma_beta_rel"] for _, statistics in sizes]
        a_vt, vt_residual = pelgrom_fit(areas, vth)
        a_beta, beta_residual = pelgrom_fit(areas, beta)
        header["devices"][name] = {
            "a_vt_mv_um": a_vt * 1e3,
            "a_vt_fit_residual": vt_residual,
            "a_beta_pct_um": a_beta * 100,
            "a_beta_fit_residual": beta_residual,
            "sizes": [{"width_um": width, "length_um": length, "seed": statistics["seed"],
                       **{key: value for key, value in statistics.items() if key != "seed"}}
                      for (width, length), statistics in sizes],
        }
        arrays[f"{name}_area_um2"] = np.array(areas)
        arrays[f"{name}_sigma_vth_v"] = np.array(vth)
        arrays[f"{name}_sigma_beta_rel"] = np.array(beta)
        arrays[f"{name}_sigma_id_rel"] = np.array([s["sigma_id_rel"] for _, s in sizes])
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "wb") as stream:
        np.savez_compressed(stream, header=np.array(json.dumps(header, indent=1)), **arrays)
    return header


def plan(devices, corners, temps_c, lengths_um, mismatch):
    runs = []
    for name in devices:
        for corner in corners:
            for temp in temps_c:
                for kind in ("dc", "noise"):
                    runs.append(Run(kind, name, corner, temp, tuple(lengths_um)))
    if mismatch:
        for device_index, name in enumerate(devices):
            for size_index, size in enumerate(MISMATCH_SIZES_UM):
                seed = MISMATCH_SEED + 100 * device_index + size_index
                runs.append(Run("mismatch", name, "tt", 27, size_um=size, seed=seed))
    return runs


def execute(run, folder):
    if run.kind == "dc":
        deck, probes = dc_deck(run)
        run_ngspice(folder, deck)
        return parse_dc(folder, run, probes)
    if run.kind == "noise":
        deck, count = noise_deck(run)
        return parse_noise(run_ngspice(folder, deck), run, count)
    first = parse_mismatch(run_ngspice(folder, mismatch_deck(run), "threshold"))
    shifts = first[0] - np.mean(first[0])
    second = parse_mismatch(run_ngspice(folder, mismatch_deck(run, shifts), "overdrive"))
    statistics = mismatch_statistics(first, second)
    statistics["seed"] = run.seed
    return statistics


def _check_choice(values, allowed, what):
    for value in values:
        if value not in allowed:
            raise SweepError(f"{what} {value} is not one of {', '.join(map(str, allowed))}")


def build(out, runs_folder, devices=None, corners=CORNERS, temps_c=TEMPS_C,
          lengths_um=LENGTHS_UM, mismatch=True, jobs=None, log=print):
    devices = [device(name).name for name in (devices or ("nfet_g5v0d10v5", "pfet_g5v0d10v5"))]
    _check_choice(corners, CORNERS, "corner")
    _check_choice(temps_c, TEMPS_C, "temperature")
    _check_choice(lengths_um, LENGTHS_UM, "length")
    lengths_um = tuple(sorted(lengths_um))
    model_library()
    jobs = jobs or len(os.sched_getaffinity(0))
    out, runs_folder = Path(out), Path(runs_folder)

    # run every deck in its own folder, spread over the cores
    runs = plan(devices, corners, temps_c, lengths_um, mismatch)
    results = {}
    start = time.monotonic()
    log(f"tables: {len(runs)} ngspice runs on {jobs} cores, runs in {runs_folder}")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        pending = {pool.submit(_timed, execute, run, runs_folder / run.name): run for run in runs}
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                run = pending.pop(future)
                try:
                    results[run], seconds = future.result()
                except (SweepError, OSError) as error:
                    for other in pending:
                        other.cancel()
                    raise SweepError(f"run {runs_folder / run.name} failed: {error}") from None
                log(f"tables: [{len(results)}/{len(runs)}] {run.name} done in {seconds:.1f} s")

    # one table per device, corner and temperature
    written = []
    for run in runs:
        if run.kind != "dc":
            continue
        noise = results[Run("noise", run.device, run.corner, run.temp_c, run.lengths_um)]
        path = out / table_name(run.device, run.corner, run.temp_c)
        header = write_table(path, run, results[run], noise)
        written.append(path)
        log(f"tables: wrote {path}, {header['noise_nan_count']} NaN noise entries")
    if mismatch:
        sizes = {name: [] for name in devices}
        for run in runs:
            if run.kind == "mismatch":
                sizes[run.device].append((run.size_um, results[run]))
        path = out / "mismatch.npz"
        header = write_mismatch(path, sizes)
        written.append(path)
        for name, fit in header["devices"].items():
            log(f"tables: {name} A_Vt = {fit['a_vt_mv_um']:.2f} mV um, "
                f"A_beta = {fit['a_beta_pct_um']:.3f} % um")
        log(f"tables: wrote {path}")
    log(f"tables: {len(written)} files in {time.monotonic() - start:.0f} s")
    return written


def _timed(function, *arguments):
    start = time.monotonic()
    result = function(*arguments)
    return result, time.monotonic() - start


def main(arguments):
    try:
        build(arguments.out, arguments.runs, devices=arguments.device,
              corners=arguments.corner or CORNERS, temps_c=arguments.temp or TEMPS_C,
              lengths_um=arguments.lengths or LENGTHS_UM, mismatch=not arguments.no_mismatch,
              jobs=arguments.jobs)
    except SweepError as error:
        print(f"pirto tables: {error}", file=sys.stderr)
        return 1
    return 0
