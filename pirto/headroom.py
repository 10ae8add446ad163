"""Headroom of chopamp_ota at one corner"""

import math
from dataclasses import dataclass

# input range of the pin table and the closed-loop gain
INPUT_RANGE_V = (-11.6e-3, 22.2e-3)
GAIN = 100.0


class HeadroomError(ValueError):
    pass


@dataclass(frozen=True)
class Margin:
    name: str
    margin_v: float
    detail: str


@dataclass(frozen=True)
class Headroom:
    corner: str
    margins: tuple
    window_v: tuple
    ripple_v: float
    swing_v: tuple

    @property
    def least(self):
        return min(self.margins, key=lambda margin: margin.margin_v)

    def of(self, prefix):
        return [margin for margin in self.margins if margin.name.startswith(prefix)]


def ripple_v(noise_gain, unchopped_sigma_v):
    """Chopping ripple per output: the 3 sigma stage-1 offset, chopped and amplified, halved"""
    if not (noise_gain > 0 and unchopped_sigma_v >= 0):
        raise HeadroomError(f"noise gain {noise_gain} and offset sigma {unchopped_sigma_v} "
                            "must be positive")
    return noise_gain * 3.0 * unchopped_sigma_v / 2.0


def output_swing_v(vcm_v, ripple):
    """Lowest and highest voltage of one output over the input range, ripple included"""
    half = GAIN * max(abs(value) for value in INPUT_RANGE_V) / 2.0
    return vcm_v - half - ripple, vcm_v + half + ripple


def _finite(name, value):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HeadroomError(f"{name} is not a finite number: {value!r}")
    return value


def headroom(point, unchopped_sigma_v):
    """Saturation margins of every device, the stage-1 output window and the output swing"""
    devices = point.devices
    nodes = point.nodes_v
    vdd = point.corner.vdd_v
    try:
        margins = []

        # saturation at rest
        for role, device in devices.items():
            margins.append(Margin(f"saturation {role}", _finite(role, device.margin_v),
                                  f"VDS {device.vds_v:.3f} V, Vdsat {device.vdsat_v:.3f} V"))

        # stage-1 output common-mode window
        low_cascode = nodes["s2"] + devices["ncascode"].vdsat_v
        low_stage2 = devices["pair2"].vgs_v + devices["tail2"].vdsat_v
        high = nodes["s3"] - devices["pcascode"].vdsat_v
        low = max(low_cascode, low_stage2)
        o1 = nodes["o1"]
        margins.append(Margin("window stage-1 low", o1 - low,
                              f"{o1:.3f} V over {low:.3f} V"))
        margins.append(Margin("window stage-1 high", high - o1,
                              f"{o1:.3f} V under {high:.3f} V"))

        # output swing over the input range with ripple
        ripple = ripple_v(1.0 + point.r2_ohm / point.r1_ohm, unchopped_sigma_v)
        lowest, highest = output_swing_v(nodes["vcm"], ripple)
        margins.append(Margin("swing low", lowest - devices["out_n"].vdsat_v,
                              f"output {lowest:.3f} V over Vdsat {devices['out_n'].vdsat_v:.3f} V"))
        margins.append(Margin("swing high", vdd - highest - devices["out_p"].vdsat_v,
                              f"output {highest:.3f} V under VDD less Vdsat "
                              f"{devices['out_p'].vdsat_v:.3f} V"))
    except KeyError as error:
        raise HeadroomError(f"{point.corner.name}: the operating point has no {error}") from None
    for margin in margins:
        _finite(margin.name, margin.margin_v)
    return Headroom(corner=point.corner.name, margins=tuple(margins), window_v=(low, high),
                    ripple_v=ripple, swing_v=(lowest, highest))


def report(result):
    least = result.least
    return (f"{result.corner}: least margin {least.margin_v * 1e3:.0f} mV ({least.name}, "
            f"{least.detail}); stage-1 window {result.window_v[0]:.3f} V to "
            f"{result.window_v[1]:.3f} V; ripple {result.ripple_v * 1e3:.0f} mV per output")
