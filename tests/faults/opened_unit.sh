#!/bin/sh
# Deliberate test bug: runs tests/faults/opened_unit.tcl on the built chopamp_rfb.
set -e
magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
    tests/faults/opened_unit.tcl < /dev/null
