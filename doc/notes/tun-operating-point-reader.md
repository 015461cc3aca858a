# Tuning bench: every run stepped gmin, because the operating-point reader read nothing

## Seen
On the regulated feed the tuning bench took 245 to 348 CPU s for each ss condition, and its band decks logged "Starting dynamic gmin stepping" in every run, although each run after the first is meant to be guided by the operating point of the band before. With gmin stepping, the operating point took 4.45 of the 5.54 CPU s of one deck (ss -40 C, band 8, fine 0, schematic, bench of commit 0ef82ea).

## Cause
`operating_point` skipped three lines after "Initial Transient Solution" and then expected node rows. ngspice prints an underline, a blank line, a "Node Voltage" header and its underline first. The header was read as a row, its second field did not parse as a number, and the reader stopped with nothing. No guess was ever kept, so the guided try never ran.

## Fix
The reader finds the "Node Voltage" header and starts two lines below it (commit 934bc7d). A unit test holds the layout that ngspice prints. With the nodesets, the operating point of that deck took 0.31 CPU s and every node agreed within 78 uV with the unguided one. The ss conditions then took 172 to 193 CPU s, and every figure was unchanged.
