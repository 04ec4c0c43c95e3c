verilator_shim.o: /usr/local/share/ngspice/scripts/src/verilator_shim.cpp \
 /opt/sim/share/verilator/include/verilated.h \
 /opt/sim/share/verilator/include/verilated_config.h \
 /opt/sim/share/verilator/include/verilatedos.h \
 /opt/sim/share/verilator/include/verilated_types.h \
 /opt/sim/share/verilator/include/verilated_funcs.h Vlng.h \
 /usr/local/share/ngspice/scripts/src/ngspice/cmtypes.h \
 /usr/local/share/ngspice/scripts/src/ngspice/miftypes.h \
 /usr/local/share/ngspice/scripts/src/ngspice/cosim.h outputs.h inouts.h \
 inputs.h
