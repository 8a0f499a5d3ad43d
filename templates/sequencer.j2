{% macro timing(vcm, ticks) -%}
.param vcm={{ vcm }}
.param vrefn={vcm - input_range / 2}
.param vrefp={vcm + input_range / 2}
.param tick={1 / ({{ ticks }} * sample_rate * (bits + 3))}
.param period={{ "{" }}{{ ticks }} * (bits + 3) * tick}
.param compare_ticks={ceil(1e-6 / tick - 1e-6)}
* The clock rises on every whole tick and the reset covers the first two, so
* the first phase boundary, where the first conversion starts, comes fifteen
* ticks after the first rising edge that the sequencer counts.
.param first={18 * tick}
{%- endmacro %}

{% macro options() -%}
* The top plates float through the conversion, and Newton's tolerance on them
* is a charge error: at the default reltol of 1e-3 a decision a few LSB from
* the trip point moved with the time step. The default chgtol of 10 fC lets
* a latch node of a few fF jump between time points unchecked, and with long
* steps the flip-flop changed state with no clock edge.
.option reltol=1e-4 chgtol=1e-16 klu

* SUPPLIES AND REFERENCES
vvdd vdd 0 {vdd}
vvss vss 0 0
vvcm vcm 0 {vcm}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}
{%- endmacro %}

{% macro input(inputs) -%}
* INPUT
* Each level is held from two ticks before its conversion's sampling phase.
vvin vin 0 pwl(
{% for level in inputs %}
{% if loop.first %}
+ 0 {vrefn + {{ level.fraction }} * input_range}
{% else %}
+ {first + {{ loop.index0 }} * period - 2 * tick} {vrefn + {{ loop.previtem.fraction }} * input_range}
+ {first + {{ loop.index0 }} * period - 2 * tick + 10n} {vrefn + {{ level.fraction }} * input_range}
{% endif %}
{% endfor %}
+ )
{%- endmacro %}

{% macro sequencer(start, buses, bits, code_nets, inputs_analog, inputs_logic) -%}
* SEQUENCER
* ngspice steps Icarus at each converged time point before it accepts the
* point, and Icarus cannot go back, so every event that Icarus sees must end
* a time step that ngspice will keep. The master clock, the reset and the
* strobe that takes the decision come from a file of events written by the
* control section, all within a nanosecond of a tick, and a guard corner half
* a nanosecond before each tick keeps the step onto it short. The clock is a
* narrow pulse, so that its falling edge shares the tick's guard.
.param guard_lead=0.5n
.param pulse_width=1n
vguard guard 0 pwl(0 0 {pulse_width} 1 {tick - guard_lead} 1 {tick} 0) r=0
rguard guard 0 1meg
aclock [clock_d rst_d strobe_d] master_clock
.model master_clock d_source(input_file="master_clock.txt")
vstart start 0 {{ start }}
{% for bus, name, width in buses %}
{% for k in range(width - 1, -1, -1) %}
v{{ name }}{{ k }} {{ name }}{{ k }} 0 {vdd * (floor({{ bus }} / {{ 2 ** k }}) - 2 * floor({{ bus }} / {{ 2 ** (k + 1) }}))}
{% endfor %}
{% endfor %}
ato_logic [start {{ inputs_analog | join(" ") }} decision] [start_d {{ inputs_logic | join(" ") }} decision_a] to_logic
.model to_logic adc_bridge(in_low={vdd / 2} in_high={vdd / 2})
adecision_flop decision_a strobe_d null null decision_d null decision_flop
.model decision_flop d_dff(clk_delay=10p)
ato_analog [reset_d sample_d {{ code_nets | join(" ") }} compare_d end_conv_d]
+ [reset sample {{ bits | join(" ") }} compare end_conv] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
* Vector ports map most significant bit first.
asequencer [clock_d rst_d start_d {{ inputs_logic | join(" ") }} decision_d]
+ [reset_d sample_d {{ code_nets | join(" ") }} compare_d end_conv_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/sar_sequencer.vvp"]
{%- endmacro %}

{% macro clock() -%}
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
shell python3 -m fogsize.benches.conversion clock --tick $&setting_tick --stop $&stop --file master_clock.txt
tran 50n $&stop 0 50n
rusage time
{%- endmacro %}
