import math
from dataclasses import replace

from necmix.drive import Drive
from necmix.sizing.conditions import (BLEED_L_UM, BLEED_W_UM, BODY_ALLOWANCE_V, CURRENT_SHARE, F_IF,
                                      FINGER_UM, GAIN_AIM_DB, GAIN_ALLOWANCE_DB, IF_LOAD_PF, IF_POLE_HZ, LO_DRIVE,
                                      PAIR_FINGER_STEP, PAIR_GM_ID, PAIR_MARGIN_V, R_LOAD_STEP_OHM,
                                      REF_FINGERS, RF_COUPLING_LOSS_DB, SWITCH_FINGER_STEP, SWITCH_VDS_V, VDD,
                                      rows)
from necmix.sizing.design import Design
from necmix.sizing.theory import gain_coefficient, predicted_gain_db


# PROPOSAL

def predicted_db(design, op):
    """First-order gain: (sqrt 2/pi) gm R_L, the RF coupling divider against the pair's gate and the
    IF pole of R_L with c_if and the next stage's load."""
    theory = predicted_gain_db(op["gm"], design.r_load_ohm)
    divider = 1.0
    if design.topology == "pseudo":
        divider = design.c_rf_pf * 1e-12 / (design.c_rf_pf * 1e-12 + op["c_gate"])
    pole = 2 * math.pi * F_IF * design.r_load_ohm * (design.c_if_pf + IF_LOAD_PF) * 1e-12
    return theory + 20 * math.log10(divider) - 10 * math.log10(1 + pole ** 2)


def gain_target_db(loss_db, limits=None):
    limits = limits or rows()
    return limits["conversion_gain_i"][0] + loss_db + GAIN_ALLOWANCE_DB


def _round_up(value, step):
    return step * math.ceil(value / step - 1e-9)


def propose(tables, drive_lo=LO_DRIVE, loss_db=0.0, limits=None):
    """A first proposal of the pseudo-differential core from the device tables alone."""
    limits = limits or rows()
    lo_cm, lo_amplitude = drive_lo
    notes = []
    nmos = "sg13_lv_nmos"

    # pair: a share of the current row, moderate inversion
    i_pair_ma = limits["core_current"][1] * CURRENT_SHARE / 2
    at_tt = tables.at_gm_id(nmos, "mos_tt", 0.13, 0.3, PAIR_GM_ID)
    w_pair = _round_up(i_pair_ma * 1e3 / at_tt["id_ua_per_um"], FINGER_UM * PAIR_FINGER_STEP)
    pair_fingers = int(round(w_pair / FINGER_UM))
    density = i_pair_ma * 1e3 / w_pair
    notes.append(f"pair: {i_pair_ma:.3f} mA a device ({CURRENT_SHARE:.0%} of the {limits['core_current'][1]:g} mA "
                 f"row over two), gm/Id {PAIR_GM_ID:g} at tt gives {at_tt['id_ua_per_um']:.2f} uA/um, so "
                 f"{w_pair:g} um in {pair_fingers} fingers ({density:.2f} uA/um)")

    # reference: the mirror's diode sits at Vds = Vgs, the pair near 0.3 V
    vgs_pair = tables.vgs_for_current(nmos, "mos_tt", 0.13, 0.3, density)
    diode = tables.at_vgs(nmos, "mos_tt", 0.13, 0.6, vgs_pair)["id_ua_per_um"]
    ratio = pair_fingers / REF_FINGERS
    i_ref = i_pair_ma * 1e3 / ratio * diode / density
    i_ref = round(i_ref, 1)
    notes.append(f"reference: 1:{ratio:g} by fingers; the diode at Vds 0.6 V draws {diode / density:.3f} times "
                 f"the pair's current density at Vds 0.3 V, so ibias = {i_ref:g} uA")

    # switches: node a at the crossover must hold the pair's Vdsat plus its margin at ss
    vdd = VDD
    gate_x = (lo_cm + lo_amplitude / math.sqrt(2)) * vdd
    pair_ss = tables.at_vgs(nmos, "mos_ss", 0.13, 0.3, tables.vgs_for_current(nmos, "mos_ss", 0.13, 0.3, density))
    v_a_need = pair_ss["vdsat"] + PAIR_MARGIN_V
    vgs_max = gate_x - v_a_need - BODY_ALLOWANCE_V
    i_switch = i_pair_ma * 1e3 / 2  # two switches share node a at the crossover
    density_max = tables.at_vgs(nmos, "mos_ss", 0.13, 0.3, vgs_max)["id_ua_per_um"]
    w_switch = _round_up(i_switch / density_max, FINGER_UM * SWITCH_FINGER_STEP)
    notes.append(f"switches: LO crossover at {gate_x:.3f} V; node a needs {v_a_need:.3f} V at ss (pair Vdsat "
                 f"{pair_ss['vdsat']:.3f} V + {PAIR_MARGIN_V:g} V), so Vgs <= {vgs_max:.3f} V with "
                 f"{BODY_ALLOWANCE_V:g} V for the body effect: {density_max:.2f} uA/um at ss, {w_switch:g} um")

    # load: the gain target at ss from the theory and the pair's gm at ss
    target = gain_target_db(loss_db, limits)
    gm_ss = pair_ss["gm_id"] * i_pair_ma * 1e-3
    coefficient = float(gain_coefficient("sine"))
    r_load = _round_up(10 ** ((target + GAIN_AIM_DB) / 20) / (coefficient * gm_ss), R_LOAD_STEP_OHM)
    notes.append(f"load: target {target:.2f} dB at ss (row {limits['conversion_gain_i'][0]:g} + loss "
                 f"{loss_db:.2f} + {GAIN_ALLOWANCE_DB:g} dB), aim {GAIN_AIM_DB:g} dB over; gm at ss "
                 f"{gm_ss * 1e3:.2f} mS and (sqrt 2/pi) gm R_L give {r_load:g} ohm")

    design = Design("proposal", Drive(lo_cm, lo_amplitude, 0.5, i_ref), pair_w_um=w_pair,
                    pair_fingers=pair_fingers, switch_w_um=w_switch,
                    switch_fingers=int(round(w_switch / FINGER_UM)), r_load_ohm=r_load)
    design = _size_passives(design, notes)
    design = _size_bleed(design, tables, notes)
    return replace(design, notes=tuple(notes))


def _size_passives(design, notes):
    # IF pole with the next stage's 0.5 pF
    c_total = 1 / (2 * math.pi * design.r_load_ohm * IF_POLE_HZ) * 1e12
    c_if = max(0.1, round(c_total - IF_LOAD_PF, 2))
    notes.append(f"c_if: IF pole at {IF_POLE_HZ / 1e6:g} MHz with the {IF_LOAD_PF:g} pF load: {c_if:g} pF")
    design = replace(design, c_if_pf=c_if)
    return design


def _size_bleed(design, tables, notes, switch_vds=SWITCH_VDS_V):
    """Bleeding units so that the switches keep switch_vds at the crossover at ff."""
    nmos = "sg13_lv_nmos"
    i_pair = design.drive.ibias_ua * design.ratio  # uA, nominal
    density = i_pair / design.switch_w_um / 2
    vgs_ff = tables.vgs_for_current(nmos, "mos_ff", 0.13, 0.3, density)
    gate_x = (design.drive.lo_cm + design.drive.lo_amplitude / math.sqrt(2)) * VDD
    v_a_ff = gate_x - vgs_ff - BODY_ALLOWANCE_V
    load_ua_max = (VDD - v_a_ff - switch_vds) / design.r_load_ohm * 1e6
    bleed_ua = max(0.0, i_pair - 2 * load_ua_max)
    units = math.ceil(bleed_ua / design.drive.ibias_ua - 1e-9)
    notes.append(f"bleeding: node a near {v_a_ff:.3f} V at ff; {switch_vds:g} V across the switches lets each "
                 f"load carry {load_ua_max:.0f} uA, so {bleed_ua:.0f} uA a node is bled: {units} PMOS units "
                 f"of ibias each ({BLEED_W_UM:g}/{BLEED_L_UM:g} um)")
    return replace(design, bleed_units=units)


def correct(design, tables, measured_min_db, target_db, notes):
    """Rescale R_L by the simulated shortfall or excess of the least corner gain."""
    scale = 10 ** ((target_db + GAIN_AIM_DB - measured_min_db) / 20)
    r_load = _round_up(design.r_load_ohm * scale, R_LOAD_STEP_OHM)
    notes = list(notes) + [f"correction: least simulated gain {measured_min_db:.2f} dB against the aim "
                           f"{target_db + GAIN_AIM_DB:.2f} dB: R_L {design.r_load_ohm:g} -> {r_load:g} ohm"]
    new = replace(design, r_load_ohm=r_load)
    new = _size_passives(new, notes)
    new = _size_bleed(new, tables, notes)
    return replace(new, notes=tuple(notes))


def couple(design, op_tt, notes):
    """RF coupling capacitor against the pair's gate capacitance."""
    c_rf = op_tt["c_gate"] / (10 ** (RF_COUPLING_LOSS_DB / 20) - 1) * 1e12
    c_rf = math.ceil(c_rf * 10 - 1e-9) / 10
    notes = list(notes) + [f"RF coupling: the pair's gate node holds {op_tt['c_gate'] * 1e15:.1f} fF at tt at "
                           f"the RF (an AC run; the model's cgg reads {op_tt['cgg'] * 1e15:.1f} fF); "
                           f"{RF_COUPLING_LOSS_DB:g} dB of divider loss allows {c_rf:g} pF, biased from the "
                           f"mirror's diode through {design.r_rf_bias_ohm / 1e3:g} kohm"]
    return replace(design, c_rf_pf=c_rf, notes=tuple(notes))


# ALTERNATIVES

def alternatives(proposal):
    """The ways out of the headroom problem, each as a whole design (necmix architecture, 3.1)."""
    tail_drive = Drive(0.6, 0.375, 0.625, 70.0)
    tail = dict(topology="tail", pair_w_um=64.0, pair_fingers=32, switch_w_um=8.0, switch_fingers=4,
                tail_units=40, tail_unit=(4.0, 0.3, 2), c_if_pf=1.5)
    return [
        Design("tail, DC-coupled LO", tail_drive, r_load_ohm=650.0, **tail),
        # gate peak kept at vdd: bias plus amplitude at 1.0 of the supply
        Design("tail, AC-coupled LO", tail_drive, r_load_ohm=650.0, lo_coupling="ac", lo_bias=0.625, **tail),
        Design("tail, AC-coupled LO, bleeding", tail_drive, r_load_ohm=1100.0, lo_coupling="ac", lo_bias=0.625,
               bleed_units=4, **tail),
        replace(proposal, name="pseudo-differential, no bleeding", bleed_units=0, notes=()),
    ]
