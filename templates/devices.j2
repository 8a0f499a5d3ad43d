{# Diffusion beyond the gate as xschem's sky130 symbols draw it, so junctions load the nets. #}
{% macro fet(name, drain, gate, source, device) -%}
x{{ name }} {{ drain }} {{ gate }} {{ source }} {{ "vss" if "nfet" in device.model else "vdd" }} {{ device.model }} w={{ device.w }} l={{ device.l }} ad={{ (device.w * 0.29) | round(4) }} as={{ (device.w * 0.29) | round(4) }} pd={{ (2 * (device.w + 0.29)) | round(4) }} ps={{ (2 * (device.w + 0.29)) | round(4) }}
{%- endmacro %}

{% macro inverter(name, input, output, n, p) -%}
{{ fet(name ~ "n", output, input, "vss", n) }}
{{ fet(name ~ "p", output, input, "vdd", p) }}
{%- endmacro %}

{% macro nand(name, inputs, output, n, p) -%}
{% for input in inputs -%}
{{ fet(name ~ "n" ~ loop.index0, output if loop.first else name ~ "_" ~ loop.index0, input, "vss" if loop.last else name ~ "_" ~ loop.index, n) }}
{% endfor -%}
{% for input in inputs -%}
{{ fet(name ~ "p" ~ loop.index0, output, input, "vdd", p) }}{{ "\n" if not loop.last }}
{%- endfor %}
{%- endmacro %}

{% macro nor(name, inputs, output, n, p) -%}
{% for input in inputs -%}
{{ fet(name ~ "n" ~ loop.index0, output, input, "vss", n) }}
{% endfor -%}
{% for input in inputs -%}
{{ fet(name ~ "p" ~ loop.index0, output if loop.first else name ~ "_" ~ loop.index0, input, "vdd" if loop.last else name ~ "_" ~ loop.index, p) }}{{ "\n" if not loop.last }}
{%- endfor %}
{%- endmacro %}

{% macro gate_pair(name, a, b, on, on_b, n, p) -%}
{{ fet(name ~ "n", a, on, b, n) }}
{{ fet(name ~ "p", a, on_b, b, p) }}
{%- endmacro %}
