# OSDI paths of the kit start-up file

The kit's `.spiceinit` names its OSDI libraries as `$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/...`.
On these machines `PDK` is set to `sky130A` in the environment, so a copy of those lines made
ngspice look for `psp103.osdi` and the other three libraries under the sky130A tree and load
none of them. The first scratch run of the gm/ID sweep failed this way with "Error opening osdi
lib".

`model/gmid.py` writes its own start-up file with `set num_threads=1` and the kit's OSDI lines
rewritten to absolute paths under `$PDK_ROOT/ihp-sg13g2`. Scratch decks should do the same
rather than rely on `$PDK`.
