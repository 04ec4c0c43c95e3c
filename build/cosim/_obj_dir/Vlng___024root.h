// Verilated -*- C++ -*-
// DESCRIPTION: Verilator output: Design internal header
// See Vlng.h for the primary calling header

#ifndef VERILATED_VLNG___024ROOT_H_
#define VERILATED_VLNG___024ROOT_H_  // guard

#include "verilated.h"


class Vlng__Syms;

class alignas(VL_CACHE_LINE_BYTES) Vlng___024root final {
  public:

    // DESIGN SPECIFIC STATE
    VL_IN8(din,6,0);
    CData/*0:0*/ ashslope_cosim__DOT__clk;
    CData/*0:0*/ ashslope_cosim__DOT__rst_n;
    CData/*0:0*/ ashslope_cosim__DOT__ramp_reset;
    CData/*0:0*/ ashslope_cosim__DOT__cal_enable;
    CData/*2:0*/ ashslope_cosim__DOT__column_enable;
    CData/*0:0*/ ashslope_cosim__DOT__cal_tripped;
    CData/*0:0*/ ashslope_cosim__DOT__result_valid;
    CData/*0:0*/ ashslope_cosim__DOT__tracking;
    CData/*0:0*/ ashslope_cosim__DOT__control__DOT____Vlvbound_h14122120__0;
    CData/*0:0*/ ashslope_cosim__DOT__control__DOT____Vlvbound_h0548f929__0;
    CData/*0:0*/ ashslope_cosim__DOT__control__DOT__converted;
    CData/*4:0*/ ashslope_cosim__DOT__control__DOT__trip_meta;
    CData/*4:0*/ ashslope_cosim__DOT__control__DOT__trip_sync;
    CData/*4:0*/ ashslope_cosim__DOT__control__DOT__captured;
    CData/*3:0*/ ashslope_cosim__DOT__control__DOT__bit_index;
    CData/*0:0*/ ashslope_cosim__DOT__control__DOT__too_shallow;
    CData/*0:0*/ ashslope_cosim__DOT__control__DOT__too_steep;
    CData/*4:0*/ __Vdly__ashslope_cosim__DOT__control__DOT__captured;
    CData/*0:0*/ __Vdly__ashslope_cosim__DOT__tracking;
    CData/*0:0*/ __VstlFirstIteration;
    CData/*0:0*/ __VstlPhaseResult;
    CData/*0:0*/ __VicoFirstIteration;
    CData/*0:0*/ __VicoPhaseResult;
    CData/*0:0*/ __Vtrigprevexpr___TOP__ashslope_cosim__DOT__clk__0;
    CData/*0:0*/ __Vtrigprevexpr___TOP__ashslope_cosim__DOT__rst_n__0;
    CData/*0:0*/ __VactPhaseResult;
    CData/*0:0*/ __VnbaPhaseResult;
    VL_OUT16(dout,13,0);
    SData/*8:0*/ ashslope_cosim__DOT__dac_code;
    IData/*29:0*/ ashslope_cosim__DOT__column_code;
    SData/*10:0*/ ashslope_cosim__DOT__start_count;
    SData/*11:0*/ ashslope_cosim__DOT__cal_count;
    SData/*9:0*/ ashslope_cosim__DOT__control__DOT____Vlvbound_hf1cfaebc__0;
    SData/*10:0*/ ashslope_cosim__DOT__control__DOT____Vlvbound_h0f8ec4e2__0;
    SData/*10:0*/ ashslope_cosim__DOT__control__DOT__count;
    QData/*54:0*/ ashslope_cosim__DOT__control__DOT__raw;
    SData/*10:0*/ ashslope_cosim__DOT__control__DOT__origin;
    SData/*10:0*/ __Vdly__ashslope_cosim__DOT__control__DOT__count;
    SData/*8:0*/ __Vdly__ashslope_cosim__DOT__dac_code;
    IData/*31:0*/ ashslope_cosim__DOT__conversion;
    IData/*31:0*/ __VactIterCount;
    VlUnpacked<SData/*12:0*/, 3> ashslope_cosim__DOT__control__DOT__column_offset;
    VlUnpacked<QData/*63:0*/, 1> __VstlTriggered;
    VlUnpacked<QData/*63:0*/, 1> __VicoTriggered;
    VlUnpacked<QData/*63:0*/, 1> __VactTriggered;
    VlUnpacked<QData/*63:0*/, 1> __VnbaTriggered;

    // INTERNAL VARIABLES
    Vlng__Syms* vlSymsp;
    const char* vlNamep;

    // CONSTRUCTORS
    Vlng___024root(Vlng__Syms* symsp, const char* namep);
    ~Vlng___024root();
    VL_UNCOPYABLE(Vlng___024root);

    // INTERNAL METHODS
    void __Vconfigure(bool first);
};


#endif  // guard
