Vlng__ALL.o: Vlng__ALL.cpp Vlng.cpp Vlng__pch.h \
 /opt/sim/share/verilator/include/verilated.h \
 /opt/sim/share/verilator/include/verilated_config.h \
 /opt/sim/share/verilator/include/verilatedos.h \
 /opt/sim/share/verilator/include/verilated_types.h \
 /opt/sim/share/verilator/include/verilated_funcs.h Vlng__Syms.h Vlng.h \
 Vlng___024root.h Vlng___024root__0.cpp Vlng___024root__Slow.cpp \
 Vlng___024root__0__Slow.cpp Vlng__Syms__Slow.cpp
