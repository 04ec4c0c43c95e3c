// Verilated -*- C++ -*-
// DESCRIPTION: Verilator output: Design implementation internals
// See Vlng.h for the primary calling header

#include "Vlng__pch.h"

VL_ATTR_COLD void Vlng___024root___eval_static(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_static\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Body
    vlSelfRef.ashslope_cosim__DOT__conversion = 0U;
    vlSelfRef.__Vtrigprevexpr___TOP__ashslope_cosim__DOT__clk__0 
        = vlSelfRef.ashslope_cosim__DOT__clk;
    vlSelfRef.__Vtrigprevexpr___TOP__ashslope_cosim__DOT__rst_n__0 
        = vlSelfRef.ashslope_cosim__DOT__rst_n;
}

VL_ATTR_COLD void Vlng___024root___eval_static__TOP(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_static__TOP\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Body
    vlSelfRef.ashslope_cosim__DOT__conversion = 0U;
}

VL_ATTR_COLD void Vlng___024root___eval_initial(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_initial\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
}

VL_ATTR_COLD void Vlng___024root___eval_final(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_final\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
}

#ifdef VL_DEBUG
VL_ATTR_COLD void Vlng___024root___dump_triggers__stl(const VlUnpacked<QData/*63:0*/, 1> &triggers, const std::string &tag);
#endif  // VL_DEBUG
VL_ATTR_COLD bool Vlng___024root___eval_phase__stl(Vlng___024root* vlSelf);

VL_ATTR_COLD void Vlng___024root___eval_settle(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_settle\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Locals
    IData/*31:0*/ __VstlIterCount;
    // Body
    __VstlIterCount = 0U;
    vlSelfRef.__VstlFirstIteration = 1U;
    do {
        if (VL_UNLIKELY(((0x00000064U < __VstlIterCount)))) {
#ifdef VL_DEBUG
            Vlng___024root___dump_triggers__stl(vlSelfRef.__VstlTriggered, "stl"s);
#endif
            VL_FATAL_MT("/work/main/bench/ashslope_cosim.sv", 5, "", "DIDNOTCONVERGE: Settle region did not converge after '--converge-limit' of 100 tries");
        }
        __VstlIterCount = ((IData)(1U) + __VstlIterCount);
        vlSelfRef.__VstlPhaseResult = Vlng___024root___eval_phase__stl(vlSelf);
        vlSelfRef.__VstlFirstIteration = 0U;
    } while (vlSelfRef.__VstlPhaseResult);
}

VL_ATTR_COLD void Vlng___024root___eval_triggers_vec__stl(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_triggers_vec__stl\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Body
    vlSelfRef.__VstlTriggered[0U] = ((0xfffffffffffffffeULL 
                                      & vlSelfRef.__VstlTriggered[0U]) 
                                     | (IData)((IData)(vlSelfRef.__VstlFirstIteration)));
}

VL_ATTR_COLD bool Vlng___024root___trigger_anySet__stl(const VlUnpacked<QData/*63:0*/, 1> &in);

#ifdef VL_DEBUG
VL_ATTR_COLD void Vlng___024root___dump_triggers__stl(const VlUnpacked<QData/*63:0*/, 1> &triggers, const std::string &tag) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___dump_triggers__stl\n"); );
    // Body
    if ((1U & (~ (IData)(Vlng___024root___trigger_anySet__stl(triggers))))) {
        VL_DBG_MSGS("         No '" + tag + "' region triggers active\n");
    }
    if ((1U & (IData)(triggers[0U]))) {
        VL_DBG_MSGS("         '" + tag + "' region trigger index 0 is active: Internal 'stl' trigger - first iteration\n");
    }
}
#endif  // VL_DEBUG

VL_ATTR_COLD bool Vlng___024root___trigger_anySet__stl(const VlUnpacked<QData/*63:0*/, 1> &in) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___trigger_anySet__stl\n"); );
    // Locals
    IData/*31:0*/ n;
    // Body
    n = 0U;
    do {
        if (in[n]) {
            return (1U);
        }
        n = ((IData)(1U) + n);
    } while ((1U > n));
    return (0U);
}

VL_ATTR_COLD void Vlng___024root___stl_sequent__TOP__0(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___stl_sequent__TOP__0\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Locals
    SData/*12:0*/ ashslope_cosim__DOT__control__DOT____Vlvbound_h3a4dda07__0;
    ashslope_cosim__DOT__control__DOT____Vlvbound_h3a4dda07__0 = 0;
    // Body
    vlSelfRef.ashslope_cosim__DOT__clk = (1U & ((IData)(vlSelfRef.din) 
                                                >> 6U));
    vlSelfRef.ashslope_cosim__DOT__rst_n = (1U & ((IData)(vlSelfRef.din) 
                                                  >> 5U));
    vlSelfRef.ashslope_cosim__DOT__control__DOT__too_shallow 
        = (1U & ((~ (IData)(vlSelfRef.ashslope_cosim__DOT__cal_tripped)) 
                 | VL_LTS_III(12, 0x0400U, (IData)(vlSelfRef.ashslope_cosim__DOT__cal_count))));
    vlSelfRef.ashslope_cosim__DOT__control__DOT__too_steep 
        = ((IData)(vlSelfRef.ashslope_cosim__DOT__cal_tripped) 
           & VL_GTS_III(12, 0x03ffU, (IData)(vlSelfRef.ashslope_cosim__DOT__cal_count)));
    vlSelfRef.dout = (((IData)(vlSelfRef.ashslope_cosim__DOT__ramp_reset) 
                       << 0x0000000dU) | (((IData)(vlSelfRef.ashslope_cosim__DOT__cal_enable) 
                                           << 0x0000000cU) 
                                          | (((IData)(vlSelfRef.ashslope_cosim__DOT__column_enable) 
                                              << 9U) 
                                             | (IData)(vlSelfRef.ashslope_cosim__DOT__dac_code))));
    vlSelfRef.ashslope_cosim__DOT__control__DOT__origin 
        = ((8U & (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__captured))
            ? (0x000007ffU & (IData)((vlSelfRef.ashslope_cosim__DOT__control__DOT__raw 
                                      >> 0x00000021U)))
            : 0x00000450U);
    ashslope_cosim__DOT__control__DOT____Vlvbound_h3a4dda07__0 
        = ((1U & (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__captured))
            ? (0x00001fffU & ((0x000007ffU & (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__raw)) 
                              - (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__origin)))
            : 0x000003ffU);
    vlSelfRef.ashslope_cosim__DOT__control__DOT__column_offset[0U] 
        = ashslope_cosim__DOT__control__DOT____Vlvbound_h3a4dda07__0;
    ashslope_cosim__DOT__control__DOT____Vlvbound_h3a4dda07__0 
        = ((2U & (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__captured))
            ? (0x00001fffU & ((0x000007ffU & (IData)(
                                                     (vlSelfRef.ashslope_cosim__DOT__control__DOT__raw 
                                                      >> 0x0bU))) 
                              - (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__origin)))
            : 0x000003ffU);
    vlSelfRef.ashslope_cosim__DOT__control__DOT__column_offset[1U] 
        = ashslope_cosim__DOT__control__DOT____Vlvbound_h3a4dda07__0;
    ashslope_cosim__DOT__control__DOT____Vlvbound_h3a4dda07__0 
        = ((4U & (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__captured))
            ? (0x00001fffU & ((0x000007ffU & (IData)(
                                                     (vlSelfRef.ashslope_cosim__DOT__control__DOT__raw 
                                                      >> 0x16U))) 
                              - (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__origin)))
            : 0x000003ffU);
    vlSelfRef.ashslope_cosim__DOT__control__DOT__column_offset[2U] 
        = ashslope_cosim__DOT__control__DOT____Vlvbound_h3a4dda07__0;
}

VL_ATTR_COLD void Vlng___024root___eval_stl(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_stl\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Locals
    SData/*12:0*/ __Vinline__stl_sequent__TOP__0_ashslope_cosim__DOT__control__DOT____Vlvbound_h3a4dda07__0;
    __Vinline__stl_sequent__TOP__0_ashslope_cosim__DOT__control__DOT____Vlvbound_h3a4dda07__0 = 0;
    // Body
    if ((1ULL & vlSelfRef.__VstlTriggered[0U])) {
        vlSelfRef.ashslope_cosim__DOT__clk = (1U & 
                                              ((IData)(vlSelfRef.din) 
                                               >> 6U));
        vlSelfRef.ashslope_cosim__DOT__rst_n = (1U 
                                                & ((IData)(vlSelfRef.din) 
                                                   >> 5U));
        vlSelfRef.ashslope_cosim__DOT__control__DOT__too_shallow 
            = (1U & ((~ (IData)(vlSelfRef.ashslope_cosim__DOT__cal_tripped)) 
                     | VL_LTS_III(12, 0x0400U, (IData)(vlSelfRef.ashslope_cosim__DOT__cal_count))));
        vlSelfRef.ashslope_cosim__DOT__control__DOT__too_steep 
            = ((IData)(vlSelfRef.ashslope_cosim__DOT__cal_tripped) 
               & VL_GTS_III(12, 0x03ffU, (IData)(vlSelfRef.ashslope_cosim__DOT__cal_count)));
        vlSelfRef.dout = (((IData)(vlSelfRef.ashslope_cosim__DOT__ramp_reset) 
                           << 0x0000000dU) | (((IData)(vlSelfRef.ashslope_cosim__DOT__cal_enable) 
                                               << 0x0000000cU) 
                                              | (((IData)(vlSelfRef.ashslope_cosim__DOT__column_enable) 
                                                  << 9U) 
                                                 | (IData)(vlSelfRef.ashslope_cosim__DOT__dac_code))));
        vlSelfRef.ashslope_cosim__DOT__control__DOT__origin 
            = ((8U & (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__captured))
                ? (0x000007ffU & (IData)((vlSelfRef.ashslope_cosim__DOT__control__DOT__raw 
                                          >> 0x00000021U)))
                : 0x00000450U);
        __Vinline__stl_sequent__TOP__0_ashslope_cosim__DOT__control__DOT____Vlvbound_h3a4dda07__0 
            = ((1U & (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__captured))
                ? (0x00001fffU & ((0x000007ffU & (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__raw)) 
                                  - (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__origin)))
                : 0x000003ffU);
        vlSelfRef.ashslope_cosim__DOT__control__DOT__column_offset[0U] 
            = __Vinline__stl_sequent__TOP__0_ashslope_cosim__DOT__control__DOT____Vlvbound_h3a4dda07__0;
        __Vinline__stl_sequent__TOP__0_ashslope_cosim__DOT__control__DOT____Vlvbound_h3a4dda07__0 
            = ((2U & (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__captured))
                ? (0x00001fffU & ((0x000007ffU & (IData)(
                                                         (vlSelfRef.ashslope_cosim__DOT__control__DOT__raw 
                                                          >> 0x0bU))) 
                                  - (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__origin)))
                : 0x000003ffU);
        vlSelfRef.ashslope_cosim__DOT__control__DOT__column_offset[1U] 
            = __Vinline__stl_sequent__TOP__0_ashslope_cosim__DOT__control__DOT____Vlvbound_h3a4dda07__0;
        __Vinline__stl_sequent__TOP__0_ashslope_cosim__DOT__control__DOT____Vlvbound_h3a4dda07__0 
            = ((4U & (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__captured))
                ? (0x00001fffU & ((0x000007ffU & (IData)(
                                                         (vlSelfRef.ashslope_cosim__DOT__control__DOT__raw 
                                                          >> 0x16U))) 
                                  - (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__origin)))
                : 0x000003ffU);
        vlSelfRef.ashslope_cosim__DOT__control__DOT__column_offset[2U] 
            = __Vinline__stl_sequent__TOP__0_ashslope_cosim__DOT__control__DOT____Vlvbound_h3a4dda07__0;
    }
}

VL_ATTR_COLD bool Vlng___024root___eval_phase__stl(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_phase__stl\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Locals
    CData/*0:0*/ __VstlExecute;
    // Body
    Vlng___024root___eval_triggers_vec__stl(vlSelf);
#ifdef VL_DEBUG
    if (VL_UNLIKELY(vlSymsp->_vm_contextp__->debug())) {
        Vlng___024root___dump_triggers__stl(vlSelfRef.__VstlTriggered, "stl"s);
    }
#endif
    __VstlExecute = Vlng___024root___trigger_anySet__stl(vlSelfRef.__VstlTriggered);
    if (__VstlExecute) {
        Vlng___024root___eval_stl(vlSelf);
    }
    return (__VstlExecute);
}

bool Vlng___024root___trigger_anySet__ico(const VlUnpacked<QData/*63:0*/, 1> &in);

#ifdef VL_DEBUG
VL_ATTR_COLD void Vlng___024root___dump_triggers__ico(const VlUnpacked<QData/*63:0*/, 1> &triggers, const std::string &tag) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___dump_triggers__ico\n"); );
    // Body
    if ((1U & (~ (IData)(Vlng___024root___trigger_anySet__ico(triggers))))) {
        VL_DBG_MSGS("         No '" + tag + "' region triggers active\n");
    }
    if ((1U & (IData)(triggers[0U]))) {
        VL_DBG_MSGS("         '" + tag + "' region trigger index 0 is active: Internal 'ico' trigger - first iteration\n");
    }
}
#endif  // VL_DEBUG

bool Vlng___024root___trigger_anySet__act(const VlUnpacked<QData/*63:0*/, 1> &in);

#ifdef VL_DEBUG
VL_ATTR_COLD void Vlng___024root___dump_triggers__act(const VlUnpacked<QData/*63:0*/, 1> &triggers, const std::string &tag) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___dump_triggers__act\n"); );
    // Body
    if ((1U & (~ (IData)(Vlng___024root___trigger_anySet__act(triggers))))) {
        VL_DBG_MSGS("         No '" + tag + "' region triggers active\n");
    }
    if ((1U & (IData)(triggers[0U]))) {
        VL_DBG_MSGS("         '" + tag + "' region trigger index 0 is active: @(posedge ashslope_cosim.clk)\n");
    }
    if ((1U & (IData)((triggers[0U] >> 1U)))) {
        VL_DBG_MSGS("         '" + tag + "' region trigger index 1 is active: @(negedge ashslope_cosim.rst_n)\n");
    }
}
#endif  // VL_DEBUG

VL_ATTR_COLD void Vlng___024root___ctor_var_reset(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___ctor_var_reset\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Body
    const uint64_t __VscopeHash = VL_MURMUR64_HASH(vlSelf->vlNamep);
    vlSelf->din = VL_SCOPED_RAND_RESET_I(7, __VscopeHash, 15192908731043726583ull);
    vlSelf->dout = VL_SCOPED_RAND_RESET_I(14, __VscopeHash, 11474705599699299244ull);
    vlSelf->ashslope_cosim__DOT__clk = VL_SCOPED_RAND_RESET_I(1, __VscopeHash, 13196092328053608456ull);
    vlSelf->ashslope_cosim__DOT__rst_n = VL_SCOPED_RAND_RESET_I(1, __VscopeHash, 16089697733890448560ull);
    vlSelf->ashslope_cosim__DOT__ramp_reset = VL_SCOPED_RAND_RESET_I(1, __VscopeHash, 9755706008850756494ull);
    vlSelf->ashslope_cosim__DOT__cal_enable = VL_SCOPED_RAND_RESET_I(1, __VscopeHash, 10622147082628273754ull);
    vlSelf->ashslope_cosim__DOT__column_enable = VL_SCOPED_RAND_RESET_I(3, __VscopeHash, 2635166062269954461ull);
    vlSelf->ashslope_cosim__DOT__dac_code = VL_SCOPED_RAND_RESET_I(9, __VscopeHash, 2187163394800079314ull);
    vlSelf->ashslope_cosim__DOT__column_code = VL_SCOPED_RAND_RESET_I(30, __VscopeHash, 530701207496023459ull);
    vlSelf->ashslope_cosim__DOT__start_count = VL_SCOPED_RAND_RESET_I(11, __VscopeHash, 7364558069675948163ull);
    vlSelf->ashslope_cosim__DOT__cal_count = VL_SCOPED_RAND_RESET_I(12, __VscopeHash, 684072317848653817ull);
    vlSelf->ashslope_cosim__DOT__cal_tripped = VL_SCOPED_RAND_RESET_I(1, __VscopeHash, 9066188454974049491ull);
    vlSelf->ashslope_cosim__DOT__result_valid = VL_SCOPED_RAND_RESET_I(1, __VscopeHash, 3513829558158257744ull);
    vlSelf->ashslope_cosim__DOT__tracking = VL_SCOPED_RAND_RESET_I(1, __VscopeHash, 12168373306430881306ull);
    vlSelf->ashslope_cosim__DOT__control__DOT____Vlvbound_h14122120__0 = 0;
    vlSelf->ashslope_cosim__DOT__control__DOT____Vlvbound_h0548f929__0 = 0;
    vlSelf->ashslope_cosim__DOT__control__DOT____Vlvbound_hf1cfaebc__0 = 0;
    vlSelf->ashslope_cosim__DOT__control__DOT____Vlvbound_h0f8ec4e2__0 = 0;
    vlSelf->ashslope_cosim__DOT__control__DOT__count = VL_SCOPED_RAND_RESET_I(11, __VscopeHash, 18392885287845114222ull);
    vlSelf->ashslope_cosim__DOT__control__DOT__converted = VL_SCOPED_RAND_RESET_I(1, __VscopeHash, 2926098376941719726ull);
    vlSelf->ashslope_cosim__DOT__control__DOT__trip_meta = VL_SCOPED_RAND_RESET_I(5, __VscopeHash, 13958320977931928614ull);
    vlSelf->ashslope_cosim__DOT__control__DOT__trip_sync = VL_SCOPED_RAND_RESET_I(5, __VscopeHash, 9971730157142415371ull);
    vlSelf->ashslope_cosim__DOT__control__DOT__captured = VL_SCOPED_RAND_RESET_I(5, __VscopeHash, 12457193552146220446ull);
    vlSelf->ashslope_cosim__DOT__control__DOT__raw = VL_SCOPED_RAND_RESET_Q(55, __VscopeHash, 2303436733052167245ull);
    vlSelf->ashslope_cosim__DOT__control__DOT__origin = VL_SCOPED_RAND_RESET_I(11, __VscopeHash, 1154336239156861471ull);
    for (int __Vi0 = 0; __Vi0 < 3; ++__Vi0) {
        vlSelf->ashslope_cosim__DOT__control__DOT__column_offset[__Vi0] = VL_SCOPED_RAND_RESET_I(13, __VscopeHash, 11629927387188047067ull);
    }
    vlSelf->ashslope_cosim__DOT__control__DOT__bit_index = VL_SCOPED_RAND_RESET_I(4, __VscopeHash, 16121027057169486997ull);
    vlSelf->ashslope_cosim__DOT__control__DOT__too_shallow = VL_SCOPED_RAND_RESET_I(1, __VscopeHash, 6439022103534765252ull);
    vlSelf->ashslope_cosim__DOT__control__DOT__too_steep = VL_SCOPED_RAND_RESET_I(1, __VscopeHash, 5378983022310207204ull);
    vlSelf->__Vdly__ashslope_cosim__DOT__control__DOT__count = 0;
    vlSelf->__Vdly__ashslope_cosim__DOT__control__DOT__captured = 0;
    vlSelf->__Vdly__ashslope_cosim__DOT__dac_code = 0;
    vlSelf->__Vdly__ashslope_cosim__DOT__tracking = 0;
    for (int __Vi0 = 0; __Vi0 < 1; ++__Vi0) {
        vlSelf->__VstlTriggered[__Vi0] = 0;
    }
    for (int __Vi0 = 0; __Vi0 < 1; ++__Vi0) {
        vlSelf->__VicoTriggered[__Vi0] = 0;
    }
    for (int __Vi0 = 0; __Vi0 < 1; ++__Vi0) {
        vlSelf->__VactTriggered[__Vi0] = 0;
    }
    vlSelf->__Vtrigprevexpr___TOP__ashslope_cosim__DOT__clk__0 = 0;
    vlSelf->__Vtrigprevexpr___TOP__ashslope_cosim__DOT__rst_n__0 = 0;
    for (int __Vi0 = 0; __Vi0 < 1; ++__Vi0) {
        vlSelf->__VnbaTriggered[__Vi0] = 0;
    }
}
