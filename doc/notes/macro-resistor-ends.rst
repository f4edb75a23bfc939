Metal resistor ends in the macro
================================

Rvdd and Rfeed first failed LVS with one end open. The rm1 generator leaves 0.285 um of plain metal1 at each end, and the metal1 drawn to reach an end stopped 5 nm short of it after the coordinates were rounded. The metal1 to each end now overlaps the generator's end by at least 0.28 um.
