delay_cell hand estimate, device currents and capacitances at tt, 27 C, ring voltage 1.2 V

.lib cornerMOSlv.lib mos_tt
.temp 27

vsupply vdd 0 1.2
vhalf half 0 0.6

* main devices, start and end of an edge
xmn_high half vdd 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xmn_low vdd half 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xmp_high half 0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmp_low 0 half vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* every device at mid-rail
xmn_mid half half 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xmp_mid half half vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xan_mid half half 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1
xap_mid half half vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

.control
set num_threads=1
op

echo "main_n_high_a = $&@n.xmn_high.nsg13_lv_nmos[ids]"
echo "main_n_low_a = $&@n.xmn_low.nsg13_lv_nmos[ids]"
echo "main_p_high_a = $&@n.xmp_high.nsg13_lv_pmos[ids]"
echo "main_p_low_a = $&@n.xmp_low.nsg13_lv_pmos[ids]"
echo "aux_n_mid_a = $&@n.xan_mid.nsg13_lv_nmos[ids]"
echo "aux_p_mid_a = $&@n.xap_mid.nsg13_lv_pmos[ids]"

let main_n_gate_f = @n.xmn_mid.nsg13_lv_nmos[cgg] + @n.xmn_mid.nsg13_lv_nmos[cgsol] + @n.xmn_mid.nsg13_lv_nmos[cgdol]
echo "main_n_gate_f = $&main_n_gate_f"
echo "main_n_junction_f = $&@n.xmn_mid.nsg13_lv_nmos[cjd]"
echo "main_n_overlap_f = $&@n.xmn_mid.nsg13_lv_nmos[cgdol]"

let main_p_gate_f = @n.xmp_mid.nsg13_lv_pmos[cgg] + @n.xmp_mid.nsg13_lv_pmos[cgsol] + @n.xmp_mid.nsg13_lv_pmos[cgdol]
echo "main_p_gate_f = $&main_p_gate_f"
echo "main_p_junction_f = $&@n.xmp_mid.nsg13_lv_pmos[cjd]"
echo "main_p_overlap_f = $&@n.xmp_mid.nsg13_lv_pmos[cgdol]"

let aux_n_gate_f = @n.xan_mid.nsg13_lv_nmos[cgg] + @n.xan_mid.nsg13_lv_nmos[cgsol] + @n.xan_mid.nsg13_lv_nmos[cgdol]
echo "aux_n_gate_f = $&aux_n_gate_f"
echo "aux_n_junction_f = $&@n.xan_mid.nsg13_lv_nmos[cjd]"
echo "aux_n_overlap_f = $&@n.xan_mid.nsg13_lv_nmos[cgdol]"

let aux_p_gate_f = @n.xap_mid.nsg13_lv_pmos[cgg] + @n.xap_mid.nsg13_lv_pmos[cgsol] + @n.xap_mid.nsg13_lv_pmos[cgdol]
echo "aux_p_gate_f = $&aux_p_gate_f"
echo "aux_p_junction_f = $&@n.xap_mid.nsg13_lv_pmos[cjd]"
echo "aux_p_overlap_f = $&@n.xap_mid.nsg13_lv_pmos[cgdol]"
.endc

.end
