* drill_div: programmable divider of the frequency-locked helper, N = 16 + nsel = 16..31 (nsel0 the LSB)
* A level above (included by decks, not a leaf): four drill_tspc23 cells in the modular 2/3 chain.
* Ports: ck (buffered ring tap), nsel0..nsel3 (static codes from the logic), div_out, vdd, vss
*
* Cell X0 runs on ck and takes the LSB; each cell's co clocks the next cell, each cell's mo is the modulus
* input of the cell before it, and the last cell's mi is tied high, so N = 16 + 8 nsel3 + 4 nsel2 + 2 nsel1
* + nsel0. div_out is co of the last cell: its period is N ck periods and its rising edge follows a ck rising
* edge by the four cells' clock-to-output delays; it stays high for one period of the last cell's input
* (8..12 ck periods). mo0 of the first cell is unused.
* Loads between cells (1 fF for each stage that a net drives in the next cell): co -> ci drives six clocked
* stages (6 fF), mo -> mi drives one stage (1 fF). The cells carry the wire of the nets that they drive.
.subckt drill_div ck nsel0 nsel1 nsel2 nsel3 div_out vdd vss
X0 ck  mo1 nsel0 co0 mo0 vdd vss drill_tspc23
X1 co0 mo2 nsel1 co1 mo1 vdd vss drill_tspc23
X2 co1 mo3 nsel2 co2 mo2 vdd vss drill_tspc23
X3 co2 vdd nsel3 div_out mo3 vdd vss drill_tspc23
Cl_co0 co0 vss 6f
Cl_co1 co1 vss 6f
Cl_co2 co2 vss 6f
Cl_mo1 mo1 vss 1f
Cl_mo2 mo2 vss 1f
Cl_mo3 mo3 vss 1f
.ends drill_div
