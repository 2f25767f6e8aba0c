{{ device }} at {{ process }}, {{ temp }} C: gm/ID table sweep written by albsizer tables
* One device for each length and drain voltage. The drain sources all return through
* vret, so the current sense at OUT carries every device's drain noise at a gain of one,
* and ngspice reports each device's share of it separately.
.lib {{ library }} {{ process }}
.option num_threads=1
.temp {{ temp }}

vg g 0 0
vb b 0 0
vret ret 0 0
hsense out 0 vret 1
vin in 0 dc 0 ac 1
rin in 0 1
{% for vds in grid.vds %}
vd{{ loop.index0 }} d{{ loop.index0 }} ret {{ (sign * vds) | num }}
{%- endfor %}
{% for length in grid.lengths %}{% set row = loop.index0 %}
{%- for vds in grid.vds %}
x{{ row }}_{{ loop.index0 }} d{{ loop.index0 }} g 0 b sky130_fd_pr__{{ device }} w={{ grid.width | num }} l={{ length | num }} nf=1 {{ diffusion }}
{%- endfor %}
{%- endfor %}

.control
set appendwrite
* Noise as power densities, because the kit's fully-on NMOS has a negative thermal part
set sqrnoise
{% for name in devices -%}
save {% for parameter in parameters %}@m.{{ name }}.msky130_fd_pr__{{ device }}[{{ parameter }}] {% endfor %}
{% endfor %}
{%- for vsb in grid.vsb %}
alter vb dc = {{ (-sign * vsb) | num }}
dc vg 0 {{ (sign * grid.vgs[-1]) | num }} {{ (sign * vgs_step) | num }}
write dc.raw
destroy all
{%- endfor %}

* The noise analyses need every vector, so the saves above are dropped
delete all
{%- for vsb in grid.vsb %}
alter vb dc = {{ (-sign * vsb) | num }}
{%- for vgs in grid.vgs %}
alter vg dc = {{ (sign * vgs) | num }}
noise v(out) vin lin 1 {{ grid.noise_hz | num }} {{ grid.noise_hz | num }} 1
write noise.raw
destroy all
{%- endfor %}
{%- endfor %}
echo "sweep done"
.endc
.end
