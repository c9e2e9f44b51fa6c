{# ---------------------------------------------------------------------------
   symbol.sym.j2  xschem symbol of an op-amp cell
   --------------------------------------------------------------------------- #}
v {xschem version={{ xschem_version }} file_version={{ file_version }}
* {{ note }}
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -60 -50 60 {}
L 4 -50 -60 50 0 {}
L 4 -50 60 50 0 {}
{% for pin in pins %}
L 7 {{ pin.line|join(" ") }} {}
{% endfor %}
{% for pin in pins %}
B 5 {{ pin.box|join(" ") }} {name={{ pin.name }} dir={{ pin.direction }}}
{% endfor %}
T {+} -45 -40 0 0 0.3 0.3 {}
T {-} -45 -10 0 0 0.3 0.3 {}
T {INP} -77.5 -42.5 0 0 0.2 0.2 {}
T {INN} -77.5 -12.5 0 0 0.2 0.2 {}
T {IBIAS} -77.5 27.5 0 0 0.2 0.2 {}
T {OUT} 57.5 -12.5 0 0 0.2 0.2 {}
T {VDD} 5 -65 0 0 0.2 0.2 {}
T {VSS} 5 52.5 0 0 0.2 0.2 {}
T {@symname} -35 15 0 0 0.15 0.15 {}
T {@name} 10 -45 0 0 0.2 0.2 {}
