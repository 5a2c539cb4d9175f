# Model: subcircuit header on more than one line

## Seen
The model bench stopped with "ormcap.sp: continuation before any line in ormcap_core".

## Cause
benches/blocks.py copies device lines out of the cell files. The port list of ormcap_core runs over four lines, and the reader took the '+' lines of the .subckt header for continuations of a device line.

## Fix
Continuation lines right after a .subckt line belong to the header and are skipped.
