verilator_main.o: /usr/local/share/ngspice/scripts/src/verilator_main.cpp \
 /usr/local/share/ngspice/scripts/src/ngspice/cmtypes.h \
 /usr/local/share/ngspice/scripts/src/ngspice/miftypes.h \
 /usr/local/share/ngspice/scripts/src/ngspice/cosim.h
