# Tools

## Leaf schematic generator

leafgen.py writes every leaf schematic and symbol in xschem/ from the device lists in tools/leaves/, with transmit.py for the output stage, FFE tap, pre-driver and input buffer, and vl_supply.py for the VL regulator and precharge. Devices, sizes and size notes are changed in those lists and never in the generated files, which are regenerated with `python3 tools/leafgen.py xschem` from the project root and committed together with the lists. Another folder can be given instead of xschem (for example `python3 tools/leafgen.py /tmp/leaves`) to diff the output against the committed files first.
