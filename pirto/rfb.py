"""Feedback network equations"""

import math

# sky130_fd_pr__res_xhigh_po, from the kit's model card at the typical corner
SHEET_OHM = 2000.0
LENGTH_LOSS_UM = 0.0592
WIDTH_LOSS_UM = 0.056
HEAD_OHM_UM = 188.2
HEAD_WIDTH_UM = 1.41
BODY_MISMATCH_UM = 0.0464
HEAD_MISMATCH_SQRT_UM = 0.063


def unit_resistance_ohm(length_um, width_um):
    width_eff = width_um - WIDTH_LOSS_UM
    body = SHEET_OHM * (length_um - LENGTH_LOSS_UM) / width_eff
    head = HEAD_OHM_UM / (width_eff + HEAD_WIDTH_UM)
    return body + 2 * head


def unit_sigma_ohm(length_um, width_um):
    width_eff = width_um - WIDTH_LOSS_UM
    body = SHEET_OHM * (length_um - LENGTH_LOSS_UM) / width_eff
    head = HEAD_OHM_UM / (width_eff + HEAD_WIDTH_UM)

    # Both heads of a unit share one draw in the model, so they add linearly.
    body_sigma = body * BODY_MISMATCH_UM / math.sqrt(width_um * length_um)
    head_sigma = 2 * head * HEAD_MISMATCH_SQRT_UM / math.sqrt(width_um)
    return math.hypot(body_sigma, head_sigma)


def gain_sigma_fraction(length_um, width_um, r2_units):
    unit_fraction = unit_sigma_ohm(length_um, width_um) / unit_resistance_ohm(length_um, width_um)
    return unit_fraction * math.sqrt(1.0 + 1.0 / r2_units)


def gain_sigma_db(length_um, width_um, r2_units):
    return 20.0 * math.log10(1.0 + gain_sigma_fraction(length_um, width_um, r2_units))


def r1_noise_v_rthz(length_um, width_um, temp_c=27.0):
    boltzmann = 1.380649e-23
    kelvin = temp_c + 273.15
    return math.sqrt(2 * 4 * boltzmann * kelvin * unit_resistance_ohm(length_um, width_um))
