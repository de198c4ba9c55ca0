"""gaibias output current, mismatch and noise model."""

import math

# circuit
K = 4
REFERENCE_UNITS = 32
FIXED_UNITS = 24
COPY_GAIN_VOLTAGE = 1.0
SOURCE_GAIN_VOLTAGE = 0.6

# device areas in um2
M1_AREA = 4 * 6 * 6
M2_AREA = 16 * 6 * 6
MIRROR_UNIT_AREA = 1.2 * 12
OUTPUT_BOTTOM_AREA = 30 * 4
FEED_BOTTOM_AREA = 15 * 4
SOURCE_BOTTOM_AREA = 72 * 3
SOURCE_REPLICA_AREA = 36 * 3
RESISTOR_AREA = 2.85 * 58.34
OUTPUTS = 8

# kit threshold mismatch of one device, mV um
AVT_NFET = 3.36
AVT_PFET = 5.86
AVT_PFET_LVT = 10.89

# kit res_high_po matching, % um
RESISTOR_MATCH = 2.06

# noise band, Hz
NOISE_LOW = 1e3
NOISE_HIGH = 1e6


def interpolate(points, x):
    """Linear interpolation in a list of (x, y) pairs, never beyond its ends."""
    points = sorted(points)
    if len(points) < 2:
        raise ValueError("need at least two points")
    if not points[0][0] <= x <= points[-1][0]:
        raise ValueError(f"{x} lies outside {points[0][0]} to {points[-1][0]}")
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x0 <= x <= x1:
            if x1 == x0:
                return y0
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise ValueError(f"no interval holds {x}")


# reference

def constant_gm(resistance, k=K):
    """Transconductance of a device at m1's current density."""
    return 2 * (1 - 1 / math.sqrt(k)) / resistance


def at_temp(reference, name, temp):
    return interpolate(list(zip(reference["temp"], reference[name])), temp)


def reference_current(reference, temp):
    """Beta-multiplier branch current at a temperature, from the reference alone."""
    return at_temp(reference, "iref", temp)


def reference_resistance(reference, temp):
    return at_temp(reference, "resistance", temp)


# trim mirror

def low_bits(code):
    return 4 - bin(code).count("1")


def fit_trim(codes, ratios):
    """Mirror gain and leakage share of each low bit, by least squares.

    A low bit's transmission gate is off with vdd on one side and vbp on the
    other, so its leakage into vbp lowers the reference current. The ratio is
    taken against the reference alone, so that loss shows up here."""
    if not codes or len(codes) != len(ratios):
        raise ValueError("codes and ratios must pair up")
    xs = [low_bits(code) for code in codes]
    ys = [ratio / ((FIXED_UNITS + code) / REFERENCE_UNITS) for code, ratio in zip(codes, ratios)]
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise ValueError("the codes need differing numbers of low bits")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    gain = mean_y - slope * mean_x
    return {"mirror_gain": gain, "leakage": -slope / gain}


def trim_ratio(trim, code):
    """Replica current over the current of the reference alone, at a code."""
    if code not in range(16):
        raise ValueError(f"code {code} is not 0 to 15")
    ideal = (FIXED_UNITS + code) / REFERENCE_UNITS
    return ideal * trim["mirror_gain"] * (1 - trim["leakage"] * low_bits(code))


# core

def fit_copy_gain(voltages, gains, low=0.4, high=1.5, at=COPY_GAIN_VOLTAGE):
    """Straight line through the copy gain from low to high output voltage."""
    points = [(v, g) for v, g in zip(voltages, gains) if low <= v <= high]
    if len(points) < 2:
        raise ValueError(f"the copy gain needs points from {low} to {high} V")
    count = len(points)
    mean_v = sum(v for v, _ in points) / count
    mean_g = sum(g for _, g in points) / count
    slope = (sum((v - mean_v) * (g - mean_g) for v, g in points)
             / sum((v - mean_v) ** 2 for v, _ in points))
    gain = mean_g + slope * (at - mean_v)
    return {"gain": gain, "slope": slope / gain, "at": at}


def copy_gain(core, vout):
    """Output current over replica current at an output voltage."""
    return core["gain"] * (1 + core["slope"] * (vout - core.get("at", COPY_GAIN_VOLTAGE)))


def load_voltage(load, current):
    """Output voltage that the standard load sets at a current."""
    return interpolate(list(zip(load["current"], load["voltage"])), current)


# output

def loaded_current(drive, copy, load, name):
    """Drive current times a copy gain, settled at the voltage that the load sets."""
    current = drive * copy["gain"]
    for _ in range(50):
        updated = drive * copy_gain(copy, load_voltage(load, current))
        if abs(updated - current) < 1e-6 * current:
            return updated
        current = updated
    raise ArithmeticError(f"{name} current did not converge")


def output_current(params, code, temp):
    """Reference current times trim ratio times copy gain, at the load's voltage."""
    replica = reference_current(params["reference"], temp) * trim_ratio(params["trim"], code)
    return loaded_current(replica, params["core"], params["load"], "output")


def source_current(params, code, temp):
    """Replica current times the feed's ratio times the source array's copy gain."""
    feed = (reference_current(params["reference"], temp) * trim_ratio(params["trim"], code)
            * params["core"]["feed_gain"])
    return loaded_current(feed, params["source"], params["source_load"], "source")


def error_pct(model, circuit):
    """Largest error of model currents against circuit currents, in percent."""
    if not circuit or len(model) != len(circuit):
        raise ValueError("model and circuit currents must pair up")
    return max(abs(m - c) / c * 100 for m, c in zip(model, circuit))


# replica gm

def replica_gm(params, temp):
    """Output device gm: the constant-gm law scaled by the core's gm at the corner."""
    reference = params["reference"]
    corner = params["corner_temp"]
    scale = params["core"]["gm"] / constant_gm(reference_resistance(reference, corner))
    return scale * constant_gm(reference_resistance(reference, temp))


def gm_drift_pct(gm_by_temp, room=27):
    """Largest change of gm from its value at room temperature, in percent."""
    if room not in gm_by_temp or len(gm_by_temp) < 2:
        raise ValueError("gm is needed at room temperature and one other")
    base = gm_by_temp[room]
    return max(abs(gm / base - 1) * 100 for temp, gm in gm_by_temp.items() if temp != room)


def step_gm(low, high):
    """gm from two (vbias, current) points."""
    (v0, i0), (v1, i1) = low, high
    if v1 == v0:
        raise ValueError("the vbias step is zero")
    return (i1 - i0) / (v1 - v0)


# mismatch

def threshold_sigma(avt, area):
    """Threshold sigma in V of a device or a sum of units of the given area."""
    return avt / math.sqrt(area) * 1e-3


def loop_resistance(reference, temp):
    """Resistance that turns an offset in the beta multiplier into current.

    It is R plus 1/gm2 less 1/gm1, with m2's body effect on R, since m2's
    source sits on R."""
    body = at_temp(reference, "m2_gmb", temp) / at_temp(reference, "m2_gm", temp)
    return (at_temp(reference, "resistance", temp) * (1 + body)
            + 1 / at_temp(reference, "m2_gm", temp) - 1 / at_temp(reference, "m1_gm", temp))


def mismatch_terms(params, code, temp):
    """Sigma of the untrimmed output current from each block, in percent."""
    reference = params["reference"]
    current = reference_current(reference, temp)
    loop = loop_resistance(reference, temp)
    body = at_temp(reference, "m2_gmb", temp) / at_temp(reference, "m2_gm", temp)

    # m1 against m2, as an offset across R
    pair = math.hypot(threshold_sigma(AVT_NFET, M1_AREA), threshold_sigma(AVT_NFET, M2_AREA))

    # resistor, through the same loop
    resistor = (RESISTOR_MATCH / math.sqrt(RESISTOR_AREA) / 100
                * reference_resistance(reference, temp) * (1 + body) / loop)

    # m4 sets vbp for m3 and for the trim units, so it enters twice
    mirror_gain = 1 / (at_temp(reference, "m1_gm", temp) * loop)
    unit = threshold_sigma(AVT_PFET_LVT, MIRROR_UNIT_AREA)
    mirror = params["trim"]["unit_gm_id"] * unit * math.sqrt(
        ((mirror_gain + 1) ** 2 + mirror_gain ** 2) / REFERENCE_UNITS + 1 / (FIXED_UNITS + code))

    # replica bottom, shared by the outputs, and each output's own bottom
    bottom = params["core"]["gm_id"] * threshold_sigma(AVT_NFET, OUTPUT_BOTTOM_AREA)
    return {
        "reference_pair": pair / (current * loop) * 100,
        "resistor": resistor * 100,
        "pmos_mirrors": mirror * 100,
        "replica": bottom * 100,
        "output": bottom * 100,
    }


def untrimmed_sigma_pct(terms):
    """Sigma of one output's untrimmed current, in percent."""
    return math.sqrt(sum(value ** 2 for value in terms.values()))


def common_sigma_pct(terms):
    """Sigma of the part that all eight outputs share, in percent."""
    return math.sqrt(sum(value ** 2 for name, value in terms.items() if name != "output"))


def source_terms(params, code, temp):
    """Sigma of the untrimmed source current from each block, in percent.

    The sources carry the sinks' common error, then the feed's bottom and the
    source replica's bottom, which all eight share, and each its own bottom."""
    terms = mismatch_terms(params, code, temp)
    source_gm_id = params["source"]["gm_id"]
    return {
        "reference_pair": terms["reference_pair"],
        "resistor": terms["resistor"],
        "pmos_mirrors": terms["pmos_mirrors"],
        "replica": terms["replica"],
        "feed": params["core"]["gm_id"] * threshold_sigma(AVT_NFET, FEED_BOTTOM_AREA) * 100,
        "source_replica": source_gm_id * threshold_sigma(AVT_PFET, SOURCE_REPLICA_AREA) * 100,
        "source": source_gm_id * threshold_sigma(AVT_PFET, SOURCE_BOTTOM_AREA) * 100,
    }


def source_common_sigma_pct(terms):
    """Sigma of the part that all eight sources share, in percent."""
    return math.sqrt(sum(value ** 2 for name, value in terms.items() if name != "source"))


def output_match_sigma_pct(params):
    """Sigma of one output against the mean of the eight, in percent."""
    single = params["core"]["gm_id"] * threshold_sigma(AVT_NFET, OUTPUT_BOTTOM_AREA)
    return single * math.sqrt(1 - 1 / OUTPUTS) * 100


def source_match_sigma_pct(params):
    """Sigma of one source against the mean of the eight, in percent."""
    single = params["source"]["gm_id"] * threshold_sigma(AVT_PFET, SOURCE_BOTTOM_AREA)
    return single * math.sqrt(1 - 1 / OUTPUTS) * 100


# noise

def fit_terms(frequencies, densities, pole):
    """White, 1/f and filtered terms for one pole frequency, by least squares.

    Each point is weighted by its own level, so the fit holds its relative
    error alike over the decades."""
    rows = [(1 / s, 1 / (f * s), 1 / ((1 + (f / pole) ** 2) * s)) for f, s in zip(frequencies, densities)]
    normal = [[sum(a[i] * a[j] for a in rows) for j in range(3)] for i in range(3)]
    target = [sum(a[i] for a in rows) for i in range(3)]
    white, flicker, filtered = solve(normal, target)
    return {"white": white, "flicker": flicker, "filtered": filtered, "pole": pole}


def solve(matrix, vector):
    """Solve a small linear system by Gaussian elimination."""
    size = len(vector)
    rows = [list(matrix[i]) + [vector[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        rows[column], rows[pivot] = rows[pivot], rows[column]
        if rows[column][column] == 0:
            raise ValueError("the noise fit is singular")
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    result = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][k] * result[k] for k in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def fit_noise(frequencies, densities):
    """Terms of a current noise power density, in A2/Hz: the output devices'
    own white and 1/f noise, and the noise that reaches the output gates
    through the supply filter, S(f) = white + flicker / f + filtered / (1 + (f / pole)^2).

    The pole is searched over a log grid for the least error in dB, with
    every term kept positive."""
    if len(frequencies) < 4 or any(not s > 0 for s in densities):
        raise ValueError("the noise fit needs four or more positive densities")
    low, high = min(frequencies), max(frequencies)
    best = None
    for step in range(121):
        pole = low * (high / low) ** (step / 120)
        fit = fit_terms(frequencies, densities, pole)
        terms = (fit["white"], fit["flicker"], fit["filtered"])
        if min(terms) < -1e-9 * max(terms):
            continue
        error = fit_error_db(fit, frequencies, densities)
        if best is None or error < best[0]:
            best = (error, fit)
    if best is None:
        raise ValueError("no pole gives positive noise terms")
    return best[1]


def noise_density(noise, frequency):
    return (noise["white"] + noise["flicker"] / frequency
            + noise["filtered"] / (1 + (frequency / noise["pole"]) ** 2))


def in_band(frequencies, values, low=NOISE_LOW, high=NOISE_HIGH):
    """Points from low to high frequency, with room for rounding."""
    points = [(f, v) for f, v in zip(frequencies, values) if low * 0.999 <= f <= high * 1.001]
    return [f for f, _ in points], [v for _, v in points]


def fit_error_db(noise, frequencies, densities):
    """Largest distance of the fitted density from the sampled one, in dB."""
    return max(abs(10 * math.log10(noise_density(noise, f) / s))
               for f, s in zip(frequencies, densities))


def integrated_noise(noise, low=NOISE_LOW, high=NOISE_HIGH):
    """RMS current from low to high frequency, in A."""
    filtered = noise["pole"] * (math.atan(high / noise["pole"]) - math.atan(low / noise["pole"]))
    return math.sqrt(noise["white"] * (high - low) + noise["flicker"] * math.log(high / low)
                     + noise["filtered"] * filtered)


def spectrum_rms(frequencies, densities, low=NOISE_LOW, high=NOISE_HIGH):
    """RMS current of a sampled density by the trapezoid rule on log frequency."""
    points = list(zip(*in_band(frequencies, densities, low, high)))
    if len(points) < 2:
        raise ValueError("the spectrum does not span the band")
    total = 0.0
    for (f0, s0), (f1, s1) in zip(points, points[1:]):
        total += 0.5 * (s0 * f0 + s1 * f1) * math.log(f1 / f0)
    return math.sqrt(total)
