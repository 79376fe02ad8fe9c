Design failures
===============

Each failure that we met while designing BLANS, with its cause and the fix. Figures name the run that gave them and come from the schematic.

