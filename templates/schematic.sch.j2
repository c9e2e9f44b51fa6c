{# ---------------------------------------------------------------------------
   schematic.sch.j2  xschem schematic of an op-amp cell
   --------------------------------------------------------------------------- #}
{# xschem drops any line ahead of the version record when it saves a file, so
   the generator's note is kept inside that record. #}
v {xschem version={{ xschem_version }} file_version={{ file_version }}
* {{ note }}
}
G {}
K {}
V {}
S {}
E {}
T {{ (cell ~ "  " ~ title)|braced }} {{ title_at[0] }} {{ title_at[1] }} 0 0 0.6 0.6 {}
T {{ note|braced }} {{ note_at[0] }} {{ note_at[1] }} 0 0 0.3 0.3 {layer=8}
{% for wire in wires %}
N {{ wire.x1 }} {{ wire.y1 }} {{ wire.x2 }} {{ wire.y2 }} {lab={{ wire.net }}}
{% endfor %}
{% for instance in instances %}
C {{ instance.symbol|braced }} {{ instance.x }} {{ instance.y }} {{ instance.rot }} {{ instance.flip }} {{ instance.properties|braced }}
{% endfor %}
