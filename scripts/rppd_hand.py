# sheet resistance
SHEET_OHM = 260.0  # cornerRES.lib res_typ, rsh_rppd into res_rppd rsh

# width offsets
SUBCKT_WIDTH_OFFSET_UM = 0.006  # subckt rppd, weff = w + 0.006e-6
MODEL_WIDTH_OFFSET_UM = 0.006  # res_rppd, xw

# end resistance per end
END_OHM_UM = 35.0  # subckt rppd, rzspec = 35e-6 into res_rppd rc = rzspec / w

# temperature terms
TNOM_C = 27.0  # res_rppd sets no tnom, so the r3_cmc default holds
BODY_TC1 = 170e-6  # res_rppd, tc1
BODY_TC2 = 0.4e-6  # res_rppd, tc2
END_TC1 = -950e-6  # res_rppd, tc1rc


def rppd_ohms(w_um, l_um, fingers, temp_c=TNOM_C):
    """Low-bias resistance of parallel straight rppd fingers (b = 0), in ohms."""
    if w_um <= 0 or l_um <= 0:
        raise ValueError(f"rppd needs positive w and l, got w={w_um} um, l={l_um} um")
    if int(fingers) != fingers or fingers < 1:
        raise ValueError(f"rppd needs a whole number of fingers, got {fingers}")

    # the subckt widens weff and the model card adds xw on top, so a 0.5 um finger
    # simulates as 0.512 um; lhead only sizes the parasitic capacitance
    width_um = w_um + SUBCKT_WIDTH_OFFSET_UM + MODEL_WIDTH_OFFSET_UM
    delta = temp_c - TNOM_C

    body = SHEET_OHM * l_um / width_um * (1 + delta * (BODY_TC1 + delta * BODY_TC2))
    ends = 2 * END_OHM_UM / w_um * (1 + delta * END_TC1)
    return (body + ends) / fingers


if __name__ == "__main__":
    print(f"r_ohm = {rppd_ohms(0.5, 6.0, 4):.3f}")
