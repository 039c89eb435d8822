# Measurement host crashed ngspice when it opened a file

The first measurement host wrote its record with $fopen and $fdisplay. Alone with a clock it ran, but with sar_logic in the same deck ngspice 45 stopped at the start of the transient with "free(): double free detected in tcache 2", whether the file was opened in an initial block or at the reset edge. The same host without $fopen ran with the logic, so the fault follows the file calls of a second Verilator library, not the host's sequence.

The host now prints each frame as a line "record: SLOT CODE" that begins on a new line, and the bench script writes those lines as the record in the run's folder.
