# Bracketed net names on bridge vectors

The first sar_logic subcircuit used ports such as `UP_P[63]`. XSPICE reads brackets on an A-device line as vector delimiters, so ngspice stopped with "Arrays of arrays not allowed", also when only the net in the parent deck carried the brackets. The ports are now named without brackets (`UP_P63`, `ROT_MODE1`), and every net that reaches sar_logic or the host must be named the same way.
