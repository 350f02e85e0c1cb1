# ALYRA design notes

Each entry is a design failure met on the way, with its cause and the fix that the design now carries.

## 1. Build and benches

1. The project's xschem symbols were not found when the kit's xschemrc was sourced from the project's own rc file, so every device netlisted as missing. The kit's rc resets the library path after the project's line had appended to it. The project rc now sets XSCHEM_USER_LIBRARY_PATH before sourcing the kit's rc, which appends it last, and the Makefile rejects a netlist that names a missing symbol.
