"""Lab 2's study: I_SS sweeps of extracted MCML buffers and the paper's delay model fitted
to them (000_09eb028cc732efb4.txt, eqs. 7-19). Run by `make lab2-study`."""
