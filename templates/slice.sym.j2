{# ---------------------------------------------------------------------------
   slice.sym.j2  xschem symbol of the mixer and TIA slice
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
B 4 {{ body|join(" ") }} {fill=false}
{% for pin in pins %}
L 7 {{ pin.line|join(" ") }} {}
{% endfor %}
{% for pin in pins %}
B 5 {{ pin.box|join(" ") }} {name={{ pin.name }} dir={{ pin.direction }}}
{% endfor %}
{% for pin in pins %}
T {{ "{" }}{{ pin.name }}{{ "}" }} {{ pin.text|join(" ") }} 0 0 0.2 0.2 {}
{% endfor %}
T {@symname} -60 -10 0 0 0.2 0.2 {}
T {@name} -60 10 0 0 0.2 0.2 {}
