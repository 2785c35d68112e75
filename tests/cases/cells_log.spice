* A run log in place of the cells file, written for the bench header tests
Circuit: * run at tt, 1.8 V, 27 C
Error: Could not find include file cells.spice
