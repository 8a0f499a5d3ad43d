* device characterisation at corner {{ corner }}
{# Diffusion beyond the gate as xschem's sky130 symbols draw it, so junction leakage counts. #}
{% macro geometry(device) -%}
w={{ device.w }} l={{ device.l }} ad={{ device.w * 0.29 }} as={{ device.w * 0.29 }} pd={{ 2 * (device.w + 0.29) }} ps={{ 2 * (device.w + 0.29) }}
{%- endmacro %}
{{ library }}
.temp {{ temp }}
* The default gmin of 1e-12 S across every junction would swamp femtoampere leakage.
.option gmin=1e-18

* SUPPLY
vdd vdd 0 {{ vdd }}

* TRANSMISSION GATE
* Each path sits between tg_a and its own node held 1 mV below by a source,
* so that source carries the path's current.
vtg tg_a 0 {{ tg_points[0] / 1000 }}
vtg_both tg_a tg_both 1e-3
xtg_both_n tg_a vdd tg_both 0 {{ switch_n.model }} {{ geometry(switch_n) }}
xtg_both_p tg_a 0 tg_both vdd {{ switch_p.model }} {{ geometry(switch_p) }}
vtg_n tg_a tg_n 1e-3
xtg_n tg_a vdd tg_n 0 {{ switch_n.model }} {{ geometry(switch_n) }}
vtg_p tg_a tg_p 1e-3
xtg_p tg_a 0 tg_p vdd {{ switch_p.model }} {{ geometry(switch_p) }}

* ON RESISTANCE
* Source at its rail, gate at the other, 1 mV across the channel.
{% for device in on %}
{% if device.polarity == "n" %}
von_{{ device.name }} on_{{ device.name }} 0 1e-3
xon_{{ device.name }} on_{{ device.name }} vdd 0 0 {{ device.model }} {{ geometry(device) }}
{% else %}
von_{{ device.name }} vdd on_{{ device.name }} 1e-3
xon_{{ device.name }} on_{{ device.name }} 0 vdd vdd {{ device.model }} {{ geometry(device) }}
{% endif %}
{% endfor %}

* OFF TRANSMISSION GATE
* Held between the references with both gates reverse-biased, as the two
* paths of a bottom-plate switch that are off.
vtgo_high tgo_high 0 {{ references.high }}
vtgo_low tgo_low 0 {{ references.low }}
xtgo_n tgo_high 0 tgo_low 0 {{ switch_n.model }} {{ geometry(switch_n) }}
xtgo_p tgo_high vdd tgo_low vdd {{ switch_p.model }} {{ geometry(switch_p) }}

* VTC DISCHARGE PATH
vm4_d m4_d 0 {{ vdd - 0.25 }}
vm4_g m4_g 0 0.9
vm4_s m4_s 0 {{ m4_points[0] / 1000 }}
xm4 m4_d m4_g m4_s 0 {{ m4.model }} {{ geometry(m4) }}
* A copy with its gate {{ m4_gate_step }} mV higher gives gm by difference.
vm4_gu m4_gu 0 {{ 0.9 + m4_gate_step / 1000 }}
vm4_du m4_du 0 {{ vdd - 0.25 }}
xm4_up m4_du m4_gu m4_s 0 {{ m4.model }} {{ geometry(m4) }}

* R1
ir1 0 r1 10e-6
xr1 r1 0 0 {{ r1.model }} w={{ r1.w }} l={{ r1.l }}
ir1_long 0 r1_long 10e-6
xr1_long r1_long 0 0 {{ r1.model }} w={{ r1.w }} l={{ 2 * r1.l }}

* M6
vm6_sg vdd m6_g 0
xm6 m6_d m6_g vdd vdd {{ m6.model }} {{ geometry(m6) }}
vm6_d m6_d 0 0

* LEAKAGE
{% for flavour in leakage %}
{% if flavour.polarity == "n" %}
vleak_{{ flavour.name }} leak_{{ flavour.name }} 0 {{ vdd }}
xleak_{{ flavour.name }} leak_{{ flavour.name }} 0 0 0 {{ flavour.model }} {{ geometry(flavour) }}
{% else %}
vleak_{{ flavour.name }} leak_{{ flavour.name }} 0 0
xleak_{{ flavour.name }} leak_{{ flavour.name }} vdd vdd vdd {{ flavour.model }} {{ geometry(flavour) }}
{% endif %}
{% endfor %}

* MIM
vmim_small mim_small 0 0 ac 1
xmim_small mim_small 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vmim_large mim_large 0 0 ac 1
xmim_large mim_large 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.control
set num_threads=1
set numdgt=10

* R1 AND LEAKAGE
op
let r1_ohm = v(r1) / 10e-6
let r1_sheet = {{ r1.w }} * (v(r1_long) - v(r1)) / 10e-6 / {{ r1.l }}
print r1_ohm
print r1_sheet
{% for device in on %}
let ron_{{ device.name }} = 1e-3 / abs(i(von_{{ device.name }}))
print ron_{{ device.name }}
{% endfor %}
let leak_tg_off = abs(i(vtgo_high)) / {{ switch_n.w }}
print leak_tg_off
{% for flavour in leakage %}
let leak_{{ flavour.name }} = abs(i(vleak_{{ flavour.name }})) / {{ flavour.w }}
print leak_{{ flavour.name }}
{% endfor %}

* TRANSMISSION GATE
* A sweep shorter than asked would be read at its last point without an error.
dc vtg {{ tg_points[0] / 1000 }} {{ tg_points[-1] / 1000 }} {{ tg_step / 1000 }}
if length(v(tg_a)) <> {{ tg_points | length }}
  echo Error: the transmission gate sweep does not have {{ tg_points | length }} points
end
* A 1 Tohm parallel path caps the resistance of a path that is off.
let ron_tg = 1e-3 / abs(i(vtg_both))
let ron_n = 1e-3 / (abs(i(vtg_n)) + 1e-15)
let ron_p = 1e-3 / (abs(i(vtg_p)) + 1e-15)
{% for mv in tg_points %}
let ron_tg_{{ mv }} = ron_tg[{{ loop.index0 }}]
let ron_n_{{ mv }} = ron_n[{{ loop.index0 }}]
let ron_p_{{ mv }} = ron_p[{{ loop.index0 }}]
print ron_tg_{{ mv }}
print ron_n_{{ mv }}
print ron_p_{{ mv }}
{% endfor %}

* VTC DISCHARGE PATH
dc vm4_s {{ m4_points[0] / 1000 }} {{ m4_points[-1] / 1000 }} {{ m4_step / 1000 }}
if length(v(m4_s)) <> {{ m4_points | length }}
  echo Error: the M4 source sweep does not have {{ m4_points | length }} points
end
let m4_id = -i(vm4_d)
let m4_idu = -i(vm4_du)
{% for mv in m4_points %}
let m4_id_{{ mv }} = m4_id[{{ loop.index0 }}]
let m4_idu_{{ mv }} = m4_idu[{{ loop.index0 }}]
print m4_id_{{ mv }}
print m4_idu_{{ mv }}
{% endfor %}

* M6
dc vm6_sg 0 {{ vdd }} 1e-3
meas dc m6_vtrip when i(vm6_d)={{ m6.trip_current }} cross=1

* MIM
ac lin 1 1e6 1e6
let c_small = mag(i(vmim_small)) / (2 * pi * 1e6)
let c_large = mag(i(vmim_large)) / (2 * pi * 1e6)
let ratio = sqrt(c_large / c_small)
let mim_dw = 1e-6 * (20 - 10 * ratio) / (ratio - 1)
let mim_c_per_um2 = c_small / ((10 + mim_dw * 1e6) * (10 + mim_dw * 1e6))
print mim_c_per_um2
print mim_dw
.endc

.end
