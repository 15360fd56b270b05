# Crossed runs rejected by the rows' own settings

`make crossed BENCHES=comparator` marked all four crossings as failed to run, although every simulation ended cleanly. At a crossing `signoff sim` also runs the bench at the settings of each of its own rows (for the comparator, doubled wires, 0.665 V and 105 C, and both sets of passives), each in a folder named after the crossing and the setting. The script took every run log under the bench's folder and accepted exactly one, so it rejected the folder of five. It now reads only the log in the folder named after the crossing, and a folder that has no such log still fails. The comparator and cal crossings were summarised again from the same runs, and each passes at all four.
