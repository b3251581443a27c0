# -----------------------------------------------------------------------------
# budget.py  Read SNM sigma from per-device threshold sensitivity
# -----------------------------------------------------------------------------
#
# Bhavnagarwala, Tang and Meindl, "The Impact of Intrinsic Device Fluctuations
# on CMOS SRAM Cell Stability", Section III: each lobe of the read butterfly
# moves linearly with the threshold of each of the six devices, and the
# threshold fluctuations are independent, so the lobe sigma is the root sum of
# squares of slope times device sigma. The two lobes move with the same
# devices, mostly in opposite directions, so the read SNM (the smaller lobe)
# is predicted from both lobes and their correlation (snm/minimum.py).

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from snm import MeasurementError
from snm import butterfly, kit, minimum
from snm.kit import logical_lines

CELL = "bitcell_half"
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
HALVES = ("left", "right")
ROLES = ("access", "pulldown", "pullup")

SHIFT = 0.010
SWEEP_POINTS = 2000
MOVE_TOLERANCE = 1e-6


@dataclass
class Device:
    half: str
    role: str
    instance: str
    model: str
    width: float
    length: float
    inner: str = ""

    @property
    def label(self):
        return f"{self.half}_{self.role}"

    @property
    def path(self):
        return f"@m.x{self.half}.{self.instance}.{self.inner}"

    @property
    def magnitude_sign(self):
        """delvto direction that raises the threshold magnitude."""
        return -1.0 if self.model == PFET else 1.0


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def half_devices(netlist_text):
    """The three devices of bitcell_half, identified by their connections."""
    ports = None
    seen = False
    found = {}
    for line in logical_lines(netlist_text.lower()):
        words = line.split()
        if words[0] == ".subckt":
            ports = words[2:] if len(words) > 1 and words[1] == CELL else None
            seen = seen or ports is not None
            continue
        if ports is None:
            continue
        if words[0] == ".ends":
            break
        if not words[0].startswith(("x", "m")):
            raise MeasurementError(f"{CELL}: unexpected element {words[0]}")
        if len(ports) != 6:
            raise MeasurementError(f"{CELL}: ports {' '.join(ports)}")

        values = kit.assignments(line)
        nodes = kit.ASSIGNMENT.sub(" ", line).split()[1:]
        if len(nodes) != 5 or nodes[4] not in (NFET, PFET):
            raise MeasurementError(f"{CELL}: {words[0]} is not a {NFET} or {PFET} instance")
        if "w" not in values or "l" not in values:
            raise MeasurementError(f"{CELL}: {words[0]} has no w or l")

        drain, gate, source, _, model = nodes
        bitline, wordline, output, data_input, supply, ground = ports
        channel = {drain, source}
        if model == NFET and gate == wordline and channel == {bitline, output}:
            role = "access"
        elif model == NFET and gate == data_input and channel == {output, ground}:
            role = "pulldown"
        elif model == PFET and gate == data_input and channel == {output, supply}:
            role = "pullup"
        else:
            raise MeasurementError(f"{CELL}: {words[0]} connects as no cell device")
        if role in found:
            raise MeasurementError(f"{CELL}: two {role} devices")
        found[role] = (words[0], model, float(values["w"]), float(values["l"]))

    if not seen:
        raise MeasurementError(f"no subcircuit {CELL} in the netlist")
    missing = [role for role in ROLES if role not in found]
    if missing:
        raise MeasurementError(f"{CELL}: no {', '.join(missing)} device")
    return found


def cell_devices(netlist_text):
    found = half_devices(netlist_text)
    return [Device(half, role, *found[role]) for half in HALVES for role in ROLES]


def kit_from_header(header_text):
    """PDK root and variant of the model files that the header includes."""
    match = re.search(r"^\.include\s+\"?(\S+?)/([^/\s]+)/" + re.escape(kit.MODEL_FOLDER) + "/",
                      header_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MeasurementError("the header includes no continuous model files")
    return match.group(1), match.group(2)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

BENCH = Path(__file__).resolve().parents[1] / "bench" / "read_snm.sp"


def bench_circuit():
    """Elements of the read_snm testbench, without its title and analysis."""
    lines = BENCH.read_text().splitlines()[1:]
    body = []
    for line in lines:
        if line.strip().lower().startswith((".control", ".end")):
            break
        body.append(line)
    if not any(line.lower().startswith("xleft") for line in body):
        raise MeasurementError(f"{BENCH}: no cell halves found")
    return "\n".join(body)


def deck(title, header, netlist, vdd, control):
    lines = [title, f".include {header}", f".include {netlist}", bench_circuit(),
             f".param vdd={vdd}", ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def probe_control(devices):
    control = ["op"]
    for device in devices:
        control.append(f"print {device.path}[delvto] {device.path}[vth]")
    return control


def sweep_control(devices, baseline, vdd):
    step = vdd / SWEEP_POINTS
    sweep = f"dc Vsweep 0 {vdd + step / 2:.6g} {step:.6g}"
    columns = f"{butterfly.INPUT} {butterfly.FIRST} {butterfly.SECOND} {butterfly.SUPPLY}"
    control = ["set wr_singlescale", "set wr_vecnames", sweep, f"wrdata nominal.dat {columns}"]

    for device in devices:
        for sign, name in ((1, "raised"), (-1, "lowered")):
            shifted = baseline[device.label] + sign * device.magnitude_sign * SHIFT
            control += [
                f"alter {device.path}[delvto] = {shifted:.9g}",
                "op",
                f"echo \"check {device.label} {name}\"",
                *(f"print {other.path}[delvto]" for other in devices),
                f"print {device.path}[vth]",
                sweep,
                f"wrdata {device.label}_{name}.dat {columns}",
            ]
        control.append(f"alter {device.path}[delvto] = {baseline[device.label]:.9g}")
    return control


def run_ngspice(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exit code {result.returncode} on {path}")
    if re.search(r"^\s*error", log, re.MULTILINE | re.IGNORECASE) or "failed" in log.lower():
        raise MeasurementError(f"ngspice reported an error, see {folder / (name + '.log')}")
    return log


def printed(log, path, parameter):
    pattern = re.escape(f"{path}[{parameter}]") + r"\s*=\s*(\S+)"
    return [float(value) for value in re.findall(pattern, log, re.IGNORECASE)]


# -----------------------------------------------------------------------------
# Checks of the threshold shifts
# -----------------------------------------------------------------------------

def check_shifts(log, devices, baseline, nominal_vth):
    """Every alteration moves its own device by the shift and no other."""
    blocks = re.split(r"^check ", log, flags=re.MULTILINE)[1:]
    expected = [(device, name) for device in devices for name in ("raised", "lowered")]
    if len(blocks) != len(expected):
        raise MeasurementError(f"{len(blocks)} shift checks printed, {len(expected)} expected")

    for block, (device, name) in zip(blocks, expected):
        if not block.startswith(f"{device.label} {name}"):
            raise MeasurementError(f"shift check out of order at {device.label} {name}")
        direction = 1 if name == "raised" else -1
        sign = direction * device.magnitude_sign
        for other in devices:
            values = printed(block, other.path, "delvto")
            if len(values) != 1:
                raise MeasurementError(f"no delvto of {other.label} after shifting {device.label}")
            target = baseline[other.label] + (sign * SHIFT if other is device else 0.0)
            if abs(values[0] - target) > MOVE_TOLERANCE:
                raise MeasurementError(
                    f"shifting {device.label} set {other.label} to delvto {values[0]:.6g}, not {target:.6g}")
        vth = printed(block, device.path, "vth")
        if len(vth) != 1:
            raise MeasurementError(f"no vth of {device.label}")
        # ngspice prints the PFET threshold as a magnitude
        moved = (vth[0] - nominal_vth[device.label]) / (direction * SHIFT)
        if not 0.8 < moved < 1.2:
            raise MeasurementError(f"{device.label} threshold moved {moved:.2f} of the shift")


# -----------------------------------------------------------------------------
# Budget
# -----------------------------------------------------------------------------

def gaussian_sum(slopes, sigmas):
    """Sigma of a sum of independent Gaussian contributions."""
    if len(slopes) != len(sigmas) or not slopes:
        raise MeasurementError("slopes and sigmas do not pair up")
    return math.sqrt(sum((slope * sigma) ** 2 for slope, sigma in zip(slopes, sigmas)))


def lobes_of(folder, name):
    return butterfly.snm_from_file(folder / f"{name}.dat")


def budget(folder, header, netlist, vdd):
    devices = cell_devices(Path(netlist).read_text())
    pdk_root, variant = kit_from_header(Path(header).read_text())
    for device in devices:
        device.inner = kit.device_block(kit.model_folder(variant, pdk_root), device.model)[2]
    sigmas = {device.label: kit.threshold_sigma(device.model, device.width, device.length,
                                                kit=variant, pdk_root=pdk_root)
              for device in devices}

    # baseline thresholds
    log = run_ngspice(folder, "budget_probe",
                      deck("budget probe", header, netlist, vdd, probe_control(devices)))
    baseline, nominal_vth = {}, {}
    for device in devices:
        delvto, vth = printed(log, device.path, "delvto"), printed(log, device.path, "vth")
        if len(delvto) != 1 or len(vth) != 1:
            raise MeasurementError(f"no operating point of {device.label}")
        baseline[device.label], nominal_vth[device.label] = delvto[0], vth[0]

    # nominal and shifted sweeps
    log = run_ngspice(folder, "budget_sweeps",
                      deck("budget sweeps", header, netlist, vdd, sweep_control(devices, baseline, vdd)))
    check_shifts(log, devices, baseline, nominal_vth)

    nominal = lobes_of(folder, "nominal")
    slopes = {"upper": {}, "lower": {}}
    for device in devices:
        raised = lobes_of(folder, f"{device.label}_raised")
        lowered = lobes_of(folder, f"{device.label}_lowered")
        slopes["upper"][device.label] = (raised.upper - lowered.upper) / (2 * SHIFT)
        slopes["lower"][device.label] = (raised.lower - lowered.lower) / (2 * SHIFT)

    return nominal, slopes, sigmas


# -----------------------------------------------------------------------------
# Prediction of the read SNM
# -----------------------------------------------------------------------------

@dataclass
class Prediction:
    upper: float
    lower: float
    upper_sigma: float
    lower_sigma: float
    correlation: float
    mean: float
    sigma: float
    either_lobe_level: float

    @property
    def nominal(self):
        return min(self.upper, self.lower)

    @property
    def lobe_sigma(self):
        return max(self.upper_sigma, self.lower_sigma)

    @property
    def mean_shift(self):
        return self.mean - self.nominal

    def lobe_tail(self, lobe, count=4):
        return getattr(self, lobe) - count * getattr(self, f"{lobe}_sigma")


def lobe_correlation(upper_slopes, lower_slopes, sigmas):
    """Sigmas of both lobes and their correlation through the shared devices."""
    if not len(upper_slopes) == len(lower_slopes) == len(sigmas):
        raise MeasurementError("lobe slopes and device sigmas do not pair up")
    if any(sigma < 0 for sigma in sigmas):
        raise MeasurementError("negative device sigma")
    upper_sigma = gaussian_sum(upper_slopes, sigmas)
    lower_sigma = gaussian_sum(lower_slopes, sigmas)
    if upper_sigma == 0 or lower_sigma == 0:
        raise MeasurementError("a lobe moves with no device")
    covariance = sum(upper * lower * sigma ** 2
                     for upper, lower, sigma in zip(upper_slopes, lower_slopes, sigmas))
    return upper_sigma, lower_sigma, covariance / (upper_sigma * lower_sigma)


def predict(nominal, slopes, sigmas):
    labels = list(sigmas)
    for lobe in ("upper", "lower"):
        if set(slopes.get(lobe, ())) != set(labels):
            raise MeasurementError(f"{lobe} lobe slopes and device sigmas name different devices")
    upper_sigma, lower_sigma, correlation = lobe_correlation(
        [slopes["upper"][label] for label in labels],
        [slopes["lower"][label] for label in labels],
        [sigmas[label] for label in labels])

    pair = (nominal.upper, upper_sigma, nominal.lower, lower_sigma, correlation)
    mean, sigma = minimum.smaller_of_two(*pair)
    return Prediction(nominal.upper, nominal.lower, upper_sigma, lower_sigma, correlation,
                      mean, sigma, minimum.either_lobe_level(*pair))


# -----------------------------------------------------------------------------
# Command bench
# -----------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set")
    return value


def main():
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        vdd = float(environment("SIGNOFF_VDD"))
        nominal, slopes, sigmas = budget(folder, header, netlist, vdd)
        prediction = predict(nominal, slopes, sigmas)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"snm_budget: {error}", file=sys.stderr)
        return 1
    report(slopes, sigmas, prediction)
    return 0


def report(slopes, sigmas, prediction):
    lines = []
    for lobe in ("upper", "lower"):
        lines += [(f"slope_{lobe}_{label}", f"{value:.4f}") for label, value in slopes[lobe].items()]
    lines += [(f"vth_sigma_{label}_mv", f"{1e3 * value:.2f}") for label, value in sigmas.items()]

    # lobes
    for lobe in ("upper", "lower"):
        lines += [(f"{lobe}_nominal_mv", f"{1e3 * getattr(prediction, lobe):.3f}"),
                  (f"{lobe}_sigma_mv", f"{1e3 * getattr(prediction, lobe + '_sigma'):.3f}")]
    lines += [("lobe_correlation", f"{prediction.correlation:.4f}"),
              ("lobe_sigma_mv", f"{1e3 * prediction.lobe_sigma:.3f}")]

    # smaller lobe
    lines += [("nominal_snm_mv", f"{1e3 * prediction.nominal:.3f}"),
              ("mean_snm_mv", f"{1e3 * prediction.mean:.3f}"),
              ("mean_shift_mv", f"{1e3 * prediction.mean_shift:.3f}")]

    # tails at 4 sigma
    lines += [(f"{lobe}_minus_4sigma_mv", f"{1e3 * prediction.lobe_tail(lobe):.3f}")
              for lobe in ("upper", "lower")]
    lines += [("either_lobe_4sigma_mv", f"{1e3 * prediction.either_lobe_level:.3f}"),
              ("sigma_mv", f"{1e3 * prediction.sigma:.3f}")]

    for name, value in lines:
        print(f"{name} = {value}")


if __name__ == "__main__":
    sys.exit(main())
