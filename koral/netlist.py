# ----------------------------------------------------------------------
# netlist.py: placement record to SPICE subcircuit
# ----------------------------------------------------------------------

from pathlib import Path

import jinja2

# Ports in the record's order, one X line a device, dummies included
TEMPLATE = jinja2.Template("""\
* ----------------------------------------------------------------------
* {{ record.cell }}.spice: generated netlist, do not edit
* ----------------------------------------------------------------------
* Written by koral.netlist from the placement record ({{ command }}).
* Pattern {{ record.pattern }}, devices {{ record.devices | length }}, dummies {{ dummies }}.
.subckt {{ record.cell }} {{ record.ports | join(' ') }}
{% for d in record.devices -%}
{{ d.name }} {{ d.nets.values() | join(' ') }} {{ d.model }} {% for k, v in d.spice.items() %}{{ k }}={{ v }}{{ ' ' if not loop.last }}{% endfor %}
{% endfor -%}
.ends {{ record.cell }}
""")

COMMAND = "make primitives"


def text(record, command=COMMAND):
    return TEMPLATE.render(record=record, command=command,
                           dummies=sum(d.group == "D" for d in record.devices))


def write(record, folder="build/netlists", command=COMMAND):
    path = Path(folder) / f"{record.cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text(record, command))
    return path
