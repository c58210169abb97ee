from typing import NamedTuple


class Device(NamedTuple):
    gate_f: float
    junction_f: float
    overlap_f: float


# ring voltage of the tt point
RING_V = 1.2

# drive currents, ids from tests/cases/delay_hand_op.sp at tt and 27 C
MAIN_N_HIGH_A = 99.5352e-6  # xmn_high, w 0.3 um, vgs 1.2 V, vds 0.6 V
MAIN_N_LOW_A = 6.44873e-6  # xmn_low, w 0.3 um, vgs 0.6 V, vds 1.2 V
MAIN_P_HIGH_A = 104.949e-6  # xmp_high, w 0.6 um, vsg 1.2 V, vsd 0.6 V
MAIN_P_LOW_A = 9.54187e-6  # xmp_low, w 0.6 um, vsg 0.6 V, vsd 1.2 V
AUX_N_MID_A = 5.01926e-6  # xan_mid, w 0.15 um, vgs = vds = 0.6 V
AUX_P_MID_A = 3.22025e-6  # xap_mid, w 0.3 um, vsg = vsd = 0.6 V

# capacitances at mid-rail from the same .op: gate is cgg + cgsol + cgdol, junction is cjd, overlap is cgdol
MAIN_N = Device(481.514e-18, 112.317e-18, 183.418e-18)  # xmn_mid
MAIN_P = Device(821.787e-18, 196.030e-18, 286.844e-18)  # xmp_mid
AUX_N = Device(244.128e-18, 63.6366e-18, 92.7321e-18)  # xan_mid
AUX_P = Device(402.400e-18, 108.223e-18, 141.283e-18)  # xap_mid

# hand estimate over simulation; the ends are exactly a factor of 2 apart, so a passing
# estimate that gains or loses a factor of 2 always fails
LOWEST_RATIO = 0.7
HIGHEST_RATIO = 1.4


def node_capacitance_f(main_n, main_p, aux_n, aux_p):
    """Capacitance of one output of delay_cell, loaded by the main inverter of an equal cell."""
    for device in (main_n, main_p, aux_n, aux_p):
        if min(device) <= 0:
            raise ValueError(f"capacitances must be positive, got {device}")

    # every overlap between two nodes that swing in opposite directions counts twice,
    # except at the next cell, whose outputs move only after this crossing
    drains = sum(device.junction_f + 2 * device.overlap_f for device in (main_n, main_p, aux_n, aux_p))
    own_gates = aux_n.gate_f + aux_n.overlap_f + aux_p.gate_f + aux_p.overlap_f
    next_gates = main_n.gate_f + main_p.gate_f
    return drains + own_gates + next_gates


def stage_delay_s(capacitance_f, ring_v, main_n_high_a, main_n_low_a, main_p_high_a, main_p_low_a, aux_n_mid_a, aux_p_mid_a):
    """Time from one cell's differential crossing to the next one's, in seconds."""
    if capacitance_f <= 0 or ring_v <= 0:
        raise ValueError(f"capacitance and ring voltage must be positive, got {capacitance_f} F, {ring_v} V")
    currents = (main_n_high_a, main_n_low_a, main_p_high_a, main_p_low_a, aux_n_mid_a, aux_p_mid_a)
    if min(currents) <= 0:
        raise ValueError(f"drive currents must be positive, got {currents}")

    # each device is averaged over the start of the edge (input at mid-rail, output at its rail)
    # and its end (input at the rail, output at mid-rail); an auxiliary device carries nothing
    # at the start, where the output still sits on that device's source rail
    main_a = (main_n_high_a + main_n_low_a) / 2 + (main_p_high_a + main_p_low_a) / 2
    opposing_a = (aux_n_mid_a + aux_p_mid_a) / 2
    if main_a <= opposing_a:
        raise ValueError(f"the auxiliary inverters ({opposing_a:.3g} A) would hold the main ones ({main_a:.3g} A)")

    # the outputs cross once their two moves add up to the ring voltage
    return capacitance_f * ring_v / (main_a - opposing_a)


def agrees(estimate_s, simulated_s):
    if estimate_s <= 0 or simulated_s <= 0:
        raise ValueError(f"delays must be positive, got {estimate_s} s and {simulated_s} s")
    return LOWEST_RATIO <= estimate_s / simulated_s <= HIGHEST_RATIO


def estimate_s():
    capacitance_f = node_capacitance_f(MAIN_N, MAIN_P, AUX_N, AUX_P)
    return stage_delay_s(capacitance_f, RING_V, MAIN_N_HIGH_A, MAIN_N_LOW_A, MAIN_P_HIGH_A, MAIN_P_LOW_A, AUX_N_MID_A, AUX_P_MID_A)


if __name__ == "__main__":
    print(f"node_ff = {node_capacitance_f(MAIN_N, MAIN_P, AUX_N, AUX_P) * 1e15:.3f}")
    print(f"delay_ps = {estimate_s() * 1e12:.2f}")
