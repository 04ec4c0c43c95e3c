// Verilated -*- C++ -*-
// DESCRIPTION: Verilator output: Design implementation internals
// See Vlng.h for the primary calling header

#include "Vlng__pch.h"

void Vlng___024root___eval_triggers_vec__ico(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_triggers_vec__ico\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Body
    vlSelfRef.__VicoTriggered[0U] = ((0xfffffffffffffffeULL 
                                      & vlSelfRef.__VicoTriggered[0U]) 
                                     | (IData)((IData)(vlSelfRef.__VicoFirstIteration)));
}

bool Vlng___024root___trigger_anySet__ico(const VlUnpacked<QData/*63:0*/, 1> &in) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___trigger_anySet__ico\n"); );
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

void Vlng___024root___ico_sequent__TOP__0(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___ico_sequent__TOP__0\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Body
    vlSelfRef.ashslope_cosim__DOT__clk = (1U & ((IData)(vlSelfRef.din) 
                                                >> 6U));
    vlSelfRef.ashslope_cosim__DOT__rst_n = (1U & ((IData)(vlSelfRef.din) 
                                                  >> 5U));
}

void Vlng___024root___eval_ico(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_ico\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Body
    if ((1ULL & vlSelfRef.__VicoTriggered[0U])) {
        vlSelfRef.ashslope_cosim__DOT__clk = (1U & 
                                              ((IData)(vlSelfRef.din) 
                                               >> 6U));
        vlSelfRef.ashslope_cosim__DOT__rst_n = (1U 
                                                & ((IData)(vlSelfRef.din) 
                                                   >> 5U));
    }
}

#ifdef VL_DEBUG
VL_ATTR_COLD void Vlng___024root___dump_triggers__ico(const VlUnpacked<QData/*63:0*/, 1> &triggers, const std::string &tag);
#endif  // VL_DEBUG

bool Vlng___024root___eval_phase__ico(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_phase__ico\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Locals
    CData/*0:0*/ __VicoExecute;
    // Body
    Vlng___024root___eval_triggers_vec__ico(vlSelf);
#ifdef VL_DEBUG
    if (VL_UNLIKELY(vlSymsp->_vm_contextp__->debug())) {
        Vlng___024root___dump_triggers__ico(vlSelfRef.__VicoTriggered, "ico"s);
    }
#endif
    __VicoExecute = Vlng___024root___trigger_anySet__ico(vlSelfRef.__VicoTriggered);
    if (__VicoExecute) {
        Vlng___024root___eval_ico(vlSelf);
    }
    return (__VicoExecute);
}

void Vlng___024root___eval_triggers_vec__act(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_triggers_vec__act\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Body
    vlSelfRef.__VactTriggered[0U] = (QData)((IData)(
                                                    ((((~ (IData)(vlSelfRef.ashslope_cosim__DOT__rst_n)) 
                                                       & (IData)(vlSelfRef.__Vtrigprevexpr___TOP__ashslope_cosim__DOT__rst_n__0)) 
                                                      << 1U) 
                                                     | ((IData)(vlSelfRef.ashslope_cosim__DOT__clk) 
                                                        & (~ (IData)(vlSelfRef.__Vtrigprevexpr___TOP__ashslope_cosim__DOT__clk__0))))));
    vlSelfRef.__Vtrigprevexpr___TOP__ashslope_cosim__DOT__clk__0 
        = vlSelfRef.ashslope_cosim__DOT__clk;
    vlSelfRef.__Vtrigprevexpr___TOP__ashslope_cosim__DOT__rst_n__0 
        = vlSelfRef.ashslope_cosim__DOT__rst_n;
}

bool Vlng___024root___trigger_anySet__act(const VlUnpacked<QData/*63:0*/, 1> &in) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___trigger_anySet__act\n"); );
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

void Vlng___024root___nba_sequent__TOP__0(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___nba_sequent__TOP__0\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Body
    vlSelfRef.__Vdly__ashslope_cosim__DOT__control__DOT__count 
        = vlSelfRef.ashslope_cosim__DOT__control__DOT__count;
    vlSelfRef.__Vdly__ashslope_cosim__DOT__tracking 
        = vlSelfRef.ashslope_cosim__DOT__tracking;
    vlSelfRef.__Vdly__ashslope_cosim__DOT__dac_code 
        = vlSelfRef.ashslope_cosim__DOT__dac_code;
    vlSelfRef.__Vdly__ashslope_cosim__DOT__control__DOT__captured 
        = vlSelfRef.ashslope_cosim__DOT__control__DOT__captured;
    if ((0x00000020U & (IData)(vlSelfRef.din))) {
        if ((0x046fU == (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__count))) {
            vlSelfRef.ashslope_cosim__DOT__column_enable = 7U;
            vlSelfRef.ashslope_cosim__DOT__cal_enable = 1U;
        } else if ((0x044fU == (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__count))) {
            vlSelfRef.ashslope_cosim__DOT__column_enable = 0U;
            vlSelfRef.ashslope_cosim__DOT__cal_enable = 0U;
        } else {
            vlSelfRef.ashslope_cosim__DOT__column_enable 
                = ((IData)(vlSelfRef.ashslope_cosim__DOT__column_enable) 
                   & (~ (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__captured)));
        }
        if (((0x0452U == (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__count)) 
             & (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__converted))) {
            if (vlSelfRef.ashslope_cosim__DOT__tracking) {
                if (((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__too_shallow) 
                     & (0x01ffU != (IData)(vlSelfRef.ashslope_cosim__DOT__dac_code)))) {
                    vlSelfRef.__Vdly__ashslope_cosim__DOT__dac_code 
                        = (0x000001ffU & ((IData)(1U) 
                                          + (IData)(vlSelfRef.ashslope_cosim__DOT__dac_code)));
                } else if (((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__too_steep) 
                            & (0U != (IData)(vlSelfRef.ashslope_cosim__DOT__dac_code)))) {
                    vlSelfRef.__Vdly__ashslope_cosim__DOT__dac_code 
                        = (0x000001ffU & ((IData)(vlSelfRef.ashslope_cosim__DOT__dac_code) 
                                          - (IData)(1U)));
                }
            } else {
                if ((1U & (~ (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__too_shallow)))) {
                    vlSelfRef.ashslope_cosim__DOT__control__DOT____Vlvbound_h0548f929__0 = 0U;
                    if ((8U >= (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__bit_index))) {
                        vlSelfRef.__Vdly__ashslope_cosim__DOT__dac_code 
                            = (((~ ((IData)(1U) << (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__bit_index))) 
                                & (IData)(vlSelfRef.__Vdly__ashslope_cosim__DOT__dac_code)) 
                               | (0x01ffU & ((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT____Vlvbound_h0548f929__0) 
                                             << (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__bit_index))));
                    }
                }
                if ((0U == (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__bit_index))) {
                    vlSelfRef.__Vdly__ashslope_cosim__DOT__tracking = 1U;
                } else {
                    vlSelfRef.ashslope_cosim__DOT__control__DOT____Vlvbound_h14122120__0 = 1U;
                    if ((8U >= (0x0000000fU & ((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__bit_index) 
                                               - (IData)(1U))))) {
                        vlSelfRef.__Vdly__ashslope_cosim__DOT__dac_code 
                            = (((~ ((IData)(1U) << 
                                    (0x0000000fU & 
                                     ((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__bit_index) 
                                      - (IData)(1U))))) 
                                & (IData)(vlSelfRef.__Vdly__ashslope_cosim__DOT__dac_code)) 
                               | (0x01ffU & ((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT____Vlvbound_h14122120__0) 
                                             << (0x0000000fU 
                                                 & ((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__bit_index) 
                                                    - (IData)(1U))))));
                    }
                    vlSelfRef.ashslope_cosim__DOT__control__DOT__bit_index 
                        = (0x0000000fU & ((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__bit_index) 
                                          - (IData)(1U)));
                }
            }
        }
        if ((0x047fU == (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__count))) {
            vlSelfRef.__Vdly__ashslope_cosim__DOT__control__DOT__count = 0U;
            vlSelfRef.ashslope_cosim__DOT__ramp_reset = 0U;
        } else {
            vlSelfRef.__Vdly__ashslope_cosim__DOT__control__DOT__count 
                = (0x000007ffU & ((IData)(1U) + (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__count)));
            if ((0x044fU == (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__count))) {
                vlSelfRef.ashslope_cosim__DOT__ramp_reset = 1U;
            }
        }
    } else {
        vlSelfRef.ashslope_cosim__DOT__column_enable = 0U;
        vlSelfRef.__Vdly__ashslope_cosim__DOT__dac_code = 0x0100U;
        vlSelfRef.ashslope_cosim__DOT__control__DOT__bit_index = 8U;
        vlSelfRef.__Vdly__ashslope_cosim__DOT__tracking = 0U;
        vlSelfRef.__Vdly__ashslope_cosim__DOT__control__DOT__count = 0x0450U;
        vlSelfRef.ashslope_cosim__DOT__ramp_reset = 1U;
        vlSelfRef.ashslope_cosim__DOT__cal_enable = 0U;
    }
}

void Vlng___024root___nba_sequent__TOP__1(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___nba_sequent__TOP__1\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Locals
    IData/*31:0*/ __Vdly__ashslope_cosim__DOT__conversion;
    __Vdly__ashslope_cosim__DOT__conversion = 0;
    // Body
    __Vdly__ashslope_cosim__DOT__conversion = vlSelfRef.ashslope_cosim__DOT__conversion;
    if (VL_UNLIKELY((vlSelfRef.ashslope_cosim__DOT__result_valid))) {
        __Vdly__ashslope_cosim__DOT__conversion = ((IData)(1U) 
                                                   + vlSelfRef.ashslope_cosim__DOT__conversion);
        VL_WRITEF_NX("ashslope conversion %0d dac %0# start %0# cal %0d caltripped %0# tracking %0# codes %0# %0# %0#\n",0,
                     32,((IData)(1U) + vlSelfRef.ashslope_cosim__DOT__conversion),
                     9,(IData)(vlSelfRef.ashslope_cosim__DOT__dac_code),
                     11,vlSelfRef.ashslope_cosim__DOT__start_count,
                     12,(IData)(vlSelfRef.ashslope_cosim__DOT__cal_count),
                     1,vlSelfRef.ashslope_cosim__DOT__cal_tripped,
                     1,(IData)(vlSelfRef.ashslope_cosim__DOT__tracking),
                     10,(0x000003ffU & vlSelfRef.ashslope_cosim__DOT__column_code),
                     10,(0x000003ffU & (vlSelfRef.ashslope_cosim__DOT__column_code 
                                        >> 0x0aU)),
                     10,(0x000003ffU & (vlSelfRef.ashslope_cosim__DOT__column_code 
                                        >> 0x14U)));
    }
    vlSelfRef.ashslope_cosim__DOT__conversion = __Vdly__ashslope_cosim__DOT__conversion;
}

void Vlng___024root___nba_sequent__TOP__2(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___nba_sequent__TOP__2\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Locals
    SData/*12:0*/ ashslope_cosim__DOT__control__DOT____Vlvbound_h3a4dda07__0;
    ashslope_cosim__DOT__control__DOT____Vlvbound_h3a4dda07__0 = 0;
    // Body
    vlSelfRef.ashslope_cosim__DOT__tracking = vlSelfRef.__Vdly__ashslope_cosim__DOT__tracking;
    vlSelfRef.ashslope_cosim__DOT__dac_code = vlSelfRef.__Vdly__ashslope_cosim__DOT__dac_code;
    vlSelfRef.dout = (((IData)(vlSelfRef.ashslope_cosim__DOT__ramp_reset) 
                       << 0x0000000dU) | (((IData)(vlSelfRef.ashslope_cosim__DOT__cal_enable) 
                                           << 0x0000000cU) 
                                          | (((IData)(vlSelfRef.ashslope_cosim__DOT__column_enable) 
                                              << 9U) 
                                             | (IData)(vlSelfRef.ashslope_cosim__DOT__dac_code))));
    vlSelfRef.ashslope_cosim__DOT__result_valid = (
                                                   (1U 
                                                    & ((IData)(vlSelfRef.din) 
                                                       >> 5U)) 
                                                   && ((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__converted) 
                                                       & (0x0450U 
                                                          == (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__count))));
    if ((0x00000020U & (IData)(vlSelfRef.din))) {
        if (((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__converted) 
             & (0x0450U == (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__count)))) {
            vlSelfRef.ashslope_cosim__DOT__control__DOT____Vlvbound_hf1cfaebc__0 
                = (VL_GTS_III(32, 0U, VL_EXTENDS_II(32,13, vlSelfRef.ashslope_cosim__DOT__control__DOT__column_offset[0U]))
                    ? 0U : (VL_LTS_III(13, 0x03ffU, vlSelfRef.ashslope_cosim__DOT__control__DOT__column_offset[0U])
                             ? 0x000003ffU : (0x000003ffU 
                                              & vlSelfRef.ashslope_cosim__DOT__control__DOT__column_offset[0U])));
            vlSelfRef.ashslope_cosim__DOT__column_code 
                = ((0x3ffffc00U & vlSelfRef.ashslope_cosim__DOT__column_code) 
                   | (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT____Vlvbound_hf1cfaebc__0));
            vlSelfRef.ashslope_cosim__DOT__control__DOT____Vlvbound_hf1cfaebc__0 
                = (VL_GTS_III(32, 0U, VL_EXTENDS_II(32,13, vlSelfRef.ashslope_cosim__DOT__control__DOT__column_offset[1U]))
                    ? 0U : (VL_LTS_III(13, 0x03ffU, vlSelfRef.ashslope_cosim__DOT__control__DOT__column_offset[1U])
                             ? 0x000003ffU : (0x000003ffU 
                                              & vlSelfRef.ashslope_cosim__DOT__control__DOT__column_offset[1U])));
            vlSelfRef.ashslope_cosim__DOT__column_code 
                = ((0x3ff003ffU & vlSelfRef.ashslope_cosim__DOT__column_code) 
                   | ((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT____Vlvbound_hf1cfaebc__0) 
                      << 0x0000000aU));
            vlSelfRef.ashslope_cosim__DOT__control__DOT____Vlvbound_hf1cfaebc__0 
                = (VL_GTS_III(32, 0U, VL_EXTENDS_II(32,13, vlSelfRef.ashslope_cosim__DOT__control__DOT__column_offset[2U]))
                    ? 0U : (VL_LTS_III(13, 0x03ffU, vlSelfRef.ashslope_cosim__DOT__control__DOT__column_offset[2U])
                             ? 0x000003ffU : (0x000003ffU 
                                              & vlSelfRef.ashslope_cosim__DOT__control__DOT__column_offset[2U])));
            vlSelfRef.ashslope_cosim__DOT__column_code 
                = ((0x000fffffU & vlSelfRef.ashslope_cosim__DOT__column_code) 
                   | ((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT____Vlvbound_hf1cfaebc__0) 
                      << 0x00000014U));
            vlSelfRef.ashslope_cosim__DOT__start_count 
                = vlSelfRef.ashslope_cosim__DOT__control__DOT__origin;
            vlSelfRef.ashslope_cosim__DOT__cal_tripped 
                = (1U & ((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__captured) 
                         >> 4U));
            vlSelfRef.ashslope_cosim__DOT__cal_count 
                = (0x00000fffU & ((0x000007ffU & (IData)(
                                                         (vlSelfRef.ashslope_cosim__DOT__control__DOT__raw 
                                                          >> 0x0000002cU))) 
                                  - (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__origin)));
        }
        if ((0x044fU == (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__count))) {
            vlSelfRef.ashslope_cosim__DOT__control__DOT__converted = 1U;
        }
        if ((0x0450U == (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__count))) {
            vlSelfRef.__Vdly__ashslope_cosim__DOT__control__DOT__captured = 0U;
            vlSelfRef.ashslope_cosim__DOT__control__DOT__raw = 0ULL;
        } else if ((0x044fU >= (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__count))) {
            if ((1U & ((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__trip_sync) 
                       & (~ (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__captured))))) {
                vlSelfRef.ashslope_cosim__DOT__control__DOT____Vlvbound_h0f8ec4e2__0 
                    = vlSelfRef.ashslope_cosim__DOT__control__DOT__count;
                vlSelfRef.__Vdly__ashslope_cosim__DOT__control__DOT__captured 
                    = (1U | (IData)(vlSelfRef.__Vdly__ashslope_cosim__DOT__control__DOT__captured));
                vlSelfRef.ashslope_cosim__DOT__control__DOT__raw 
                    = ((0x007ffffffffff800ULL & vlSelfRef.ashslope_cosim__DOT__control__DOT__raw) 
                       | (IData)((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT____Vlvbound_h0f8ec4e2__0)));
            }
            if ((1U & (((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__trip_sync) 
                        >> 1U) & (~ ((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__captured) 
                                     >> 1U))))) {
                vlSelfRef.ashslope_cosim__DOT__control__DOT____Vlvbound_h0f8ec4e2__0 
                    = vlSelfRef.ashslope_cosim__DOT__control__DOT__count;
                vlSelfRef.__Vdly__ashslope_cosim__DOT__control__DOT__captured 
                    = (2U | (IData)(vlSelfRef.__Vdly__ashslope_cosim__DOT__control__DOT__captured));
                vlSelfRef.ashslope_cosim__DOT__control__DOT__raw 
                    = ((0x007fffffffc007ffULL & vlSelfRef.ashslope_cosim__DOT__control__DOT__raw) 
                       | ((QData)((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT____Vlvbound_h0f8ec4e2__0)) 
                          << 0x0000000bU));
            }
            if ((1U & (((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__trip_sync) 
                        >> 2U) & (~ ((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__captured) 
                                     >> 2U))))) {
                vlSelfRef.ashslope_cosim__DOT__control__DOT____Vlvbound_h0f8ec4e2__0 
                    = vlSelfRef.ashslope_cosim__DOT__control__DOT__count;
                vlSelfRef.__Vdly__ashslope_cosim__DOT__control__DOT__captured 
                    = (4U | (IData)(vlSelfRef.__Vdly__ashslope_cosim__DOT__control__DOT__captured));
                vlSelfRef.ashslope_cosim__DOT__control__DOT__raw 
                    = ((0x007ffffe003fffffULL & vlSelfRef.ashslope_cosim__DOT__control__DOT__raw) 
                       | ((QData)((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT____Vlvbound_h0f8ec4e2__0)) 
                          << 0x00000016U));
            }
            if ((1U & (((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__trip_sync) 
                        >> 3U) & (~ ((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__captured) 
                                     >> 3U))))) {
                vlSelfRef.ashslope_cosim__DOT__control__DOT____Vlvbound_h0f8ec4e2__0 
                    = vlSelfRef.ashslope_cosim__DOT__control__DOT__count;
                vlSelfRef.__Vdly__ashslope_cosim__DOT__control__DOT__captured 
                    = (8U | (IData)(vlSelfRef.__Vdly__ashslope_cosim__DOT__control__DOT__captured));
                vlSelfRef.ashslope_cosim__DOT__control__DOT__raw 
                    = ((0x007ff001ffffffffULL & vlSelfRef.ashslope_cosim__DOT__control__DOT__raw) 
                       | ((QData)((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT____Vlvbound_h0f8ec4e2__0)) 
                          << 0x00000021U));
            }
            if ((IData)((((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__trip_sync) 
                          >> 4U) & (~ ((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__captured) 
                                       >> 4U))))) {
                vlSelfRef.ashslope_cosim__DOT__control__DOT____Vlvbound_h0f8ec4e2__0 
                    = vlSelfRef.ashslope_cosim__DOT__control__DOT__count;
                vlSelfRef.__Vdly__ashslope_cosim__DOT__control__DOT__captured 
                    = (0x00000010U | (IData)(vlSelfRef.__Vdly__ashslope_cosim__DOT__control__DOT__captured));
                vlSelfRef.ashslope_cosim__DOT__control__DOT__raw 
                    = ((0x00000fffffffffffULL & vlSelfRef.ashslope_cosim__DOT__control__DOT__raw) 
                       | ((QData)((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT____Vlvbound_h0f8ec4e2__0)) 
                          << 0x0000002cU));
            }
        }
        vlSelfRef.ashslope_cosim__DOT__control__DOT__trip_sync 
            = vlSelfRef.ashslope_cosim__DOT__control__DOT__trip_meta;
        vlSelfRef.ashslope_cosim__DOT__control__DOT__trip_meta 
            = ((0x00000010U & ((IData)(vlSelfRef.din) 
                               << 1U)) | ((8U & ((IData)(vlSelfRef.din) 
                                                 >> 1U)) 
                                          | (7U & (IData)(vlSelfRef.din))));
    } else {
        vlSelfRef.ashslope_cosim__DOT__column_code = 0U;
        vlSelfRef.ashslope_cosim__DOT__start_count = 0U;
        vlSelfRef.ashslope_cosim__DOT__cal_tripped = 0U;
        vlSelfRef.ashslope_cosim__DOT__cal_count = 0U;
        vlSelfRef.ashslope_cosim__DOT__control__DOT__converted = 0U;
        vlSelfRef.__Vdly__ashslope_cosim__DOT__control__DOT__captured = 0U;
        vlSelfRef.ashslope_cosim__DOT__control__DOT__raw = 0ULL;
        vlSelfRef.ashslope_cosim__DOT__control__DOT__trip_sync = 0U;
        vlSelfRef.ashslope_cosim__DOT__control__DOT__trip_meta = 0U;
    }
    vlSelfRef.ashslope_cosim__DOT__control__DOT__too_shallow 
        = (1U & ((~ (IData)(vlSelfRef.ashslope_cosim__DOT__cal_tripped)) 
                 | VL_LTS_III(12, 0x0400U, (IData)(vlSelfRef.ashslope_cosim__DOT__cal_count))));
    vlSelfRef.ashslope_cosim__DOT__control__DOT__too_steep 
        = ((IData)(vlSelfRef.ashslope_cosim__DOT__cal_tripped) 
           & VL_GTS_III(12, 0x03ffU, (IData)(vlSelfRef.ashslope_cosim__DOT__cal_count)));
    vlSelfRef.ashslope_cosim__DOT__control__DOT__count 
        = vlSelfRef.__Vdly__ashslope_cosim__DOT__control__DOT__count;
    vlSelfRef.ashslope_cosim__DOT__control__DOT__captured 
        = vlSelfRef.__Vdly__ashslope_cosim__DOT__control__DOT__captured;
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

void Vlng___024root___eval_nba(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_nba\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Locals
    IData/*31:0*/ __Vinline__nba_sequent__TOP__1___Vdly__ashslope_cosim__DOT__conversion;
    __Vinline__nba_sequent__TOP__1___Vdly__ashslope_cosim__DOT__conversion = 0;
    // Body
    if ((3ULL & vlSelfRef.__VnbaTriggered[0U])) {
        vlSelfRef.__Vdly__ashslope_cosim__DOT__control__DOT__count 
            = vlSelfRef.ashslope_cosim__DOT__control__DOT__count;
        vlSelfRef.__Vdly__ashslope_cosim__DOT__tracking 
            = vlSelfRef.ashslope_cosim__DOT__tracking;
        vlSelfRef.__Vdly__ashslope_cosim__DOT__dac_code 
            = vlSelfRef.ashslope_cosim__DOT__dac_code;
        vlSelfRef.__Vdly__ashslope_cosim__DOT__control__DOT__captured 
            = vlSelfRef.ashslope_cosim__DOT__control__DOT__captured;
        if ((0x00000020U & (IData)(vlSelfRef.din))) {
            if ((0x046fU == (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__count))) {
                vlSelfRef.ashslope_cosim__DOT__column_enable = 7U;
                vlSelfRef.ashslope_cosim__DOT__cal_enable = 1U;
            } else if ((0x044fU == (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__count))) {
                vlSelfRef.ashslope_cosim__DOT__column_enable = 0U;
                vlSelfRef.ashslope_cosim__DOT__cal_enable = 0U;
            } else {
                vlSelfRef.ashslope_cosim__DOT__column_enable 
                    = ((IData)(vlSelfRef.ashslope_cosim__DOT__column_enable) 
                       & (~ (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__captured)));
            }
            if (((0x0452U == (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__count)) 
                 & (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__converted))) {
                if (vlSelfRef.ashslope_cosim__DOT__tracking) {
                    if (((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__too_shallow) 
                         & (0x01ffU != (IData)(vlSelfRef.ashslope_cosim__DOT__dac_code)))) {
                        vlSelfRef.__Vdly__ashslope_cosim__DOT__dac_code 
                            = (0x000001ffU & ((IData)(1U) 
                                              + (IData)(vlSelfRef.ashslope_cosim__DOT__dac_code)));
                    } else if (((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__too_steep) 
                                & (0U != (IData)(vlSelfRef.ashslope_cosim__DOT__dac_code)))) {
                        vlSelfRef.__Vdly__ashslope_cosim__DOT__dac_code 
                            = (0x000001ffU & ((IData)(vlSelfRef.ashslope_cosim__DOT__dac_code) 
                                              - (IData)(1U)));
                    }
                } else {
                    if ((1U & (~ (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__too_shallow)))) {
                        vlSelfRef.ashslope_cosim__DOT__control__DOT____Vlvbound_h0548f929__0 = 0U;
                        if ((8U >= (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__bit_index))) {
                            vlSelfRef.__Vdly__ashslope_cosim__DOT__dac_code 
                                = (((~ ((IData)(1U) 
                                        << (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__bit_index))) 
                                    & (IData)(vlSelfRef.__Vdly__ashslope_cosim__DOT__dac_code)) 
                                   | (0x01ffU & ((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT____Vlvbound_h0548f929__0) 
                                                 << (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__bit_index))));
                        }
                    }
                    if ((0U == (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__bit_index))) {
                        vlSelfRef.__Vdly__ashslope_cosim__DOT__tracking = 1U;
                    } else {
                        vlSelfRef.ashslope_cosim__DOT__control__DOT____Vlvbound_h14122120__0 = 1U;
                        if ((8U >= (0x0000000fU & ((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__bit_index) 
                                                   - (IData)(1U))))) {
                            vlSelfRef.__Vdly__ashslope_cosim__DOT__dac_code 
                                = (((~ ((IData)(1U) 
                                        << (0x0000000fU 
                                            & ((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__bit_index) 
                                               - (IData)(1U))))) 
                                    & (IData)(vlSelfRef.__Vdly__ashslope_cosim__DOT__dac_code)) 
                                   | (0x01ffU & ((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT____Vlvbound_h14122120__0) 
                                                 << 
                                                 (0x0000000fU 
                                                  & ((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__bit_index) 
                                                     - (IData)(1U))))));
                        }
                        vlSelfRef.ashslope_cosim__DOT__control__DOT__bit_index 
                            = (0x0000000fU & ((IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__bit_index) 
                                              - (IData)(1U)));
                    }
                }
            }
            if ((0x047fU == (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__count))) {
                vlSelfRef.__Vdly__ashslope_cosim__DOT__control__DOT__count = 0U;
                vlSelfRef.ashslope_cosim__DOT__ramp_reset = 0U;
            } else {
                vlSelfRef.__Vdly__ashslope_cosim__DOT__control__DOT__count 
                    = (0x000007ffU & ((IData)(1U) + (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__count)));
                if ((0x044fU == (IData)(vlSelfRef.ashslope_cosim__DOT__control__DOT__count))) {
                    vlSelfRef.ashslope_cosim__DOT__ramp_reset = 1U;
                }
            }
        } else {
            vlSelfRef.ashslope_cosim__DOT__column_enable = 0U;
            vlSelfRef.__Vdly__ashslope_cosim__DOT__dac_code = 0x0100U;
            vlSelfRef.ashslope_cosim__DOT__control__DOT__bit_index = 8U;
            vlSelfRef.__Vdly__ashslope_cosim__DOT__tracking = 0U;
            vlSelfRef.__Vdly__ashslope_cosim__DOT__control__DOT__count = 0x0450U;
            vlSelfRef.ashslope_cosim__DOT__ramp_reset = 1U;
            vlSelfRef.ashslope_cosim__DOT__cal_enable = 0U;
        }
    }
    if ((1ULL & vlSelfRef.__VnbaTriggered[0U])) {
        __Vinline__nba_sequent__TOP__1___Vdly__ashslope_cosim__DOT__conversion 
            = vlSelfRef.ashslope_cosim__DOT__conversion;
        if (VL_UNLIKELY((vlSelfRef.ashslope_cosim__DOT__result_valid))) {
            __Vinline__nba_sequent__TOP__1___Vdly__ashslope_cosim__DOT__conversion 
                = ((IData)(1U) + vlSelfRef.ashslope_cosim__DOT__conversion);
            VL_WRITEF_NX("ashslope conversion %0d dac %0# start %0# cal %0d caltripped %0# tracking %0# codes %0# %0# %0#\n",0,
                         32,((IData)(1U) + vlSelfRef.ashslope_cosim__DOT__conversion),
                         9,(IData)(vlSelfRef.ashslope_cosim__DOT__dac_code),
                         11,vlSelfRef.ashslope_cosim__DOT__start_count,
                         12,(IData)(vlSelfRef.ashslope_cosim__DOT__cal_count),
                         1,vlSelfRef.ashslope_cosim__DOT__cal_tripped,
                         1,(IData)(vlSelfRef.ashslope_cosim__DOT__tracking),
                         10,(0x000003ffU & vlSelfRef.ashslope_cosim__DOT__column_code),
                         10,(0x000003ffU & (vlSelfRef.ashslope_cosim__DOT__column_code 
                                            >> 0x0aU)),
                         10,(0x000003ffU & (vlSelfRef.ashslope_cosim__DOT__column_code 
                                            >> 0x14U)));
        }
        vlSelfRef.ashslope_cosim__DOT__conversion = __Vinline__nba_sequent__TOP__1___Vdly__ashslope_cosim__DOT__conversion;
    }
    if ((3ULL & vlSelfRef.__VnbaTriggered[0U])) {
        Vlng___024root___nba_sequent__TOP__2(vlSelf);
    }
}

void Vlng___024root___trigger_orInto__act_vec_vec(VlUnpacked<QData/*63:0*/, 1> &out, const VlUnpacked<QData/*63:0*/, 1> &in) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___trigger_orInto__act_vec_vec\n"); );
    // Locals
    IData/*31:0*/ n;
    // Body
    n = 0U;
    do {
        out[n] = (out[n] | in[n]);
        n = ((IData)(1U) + n);
    } while ((0U >= n));
}

#ifdef VL_DEBUG
VL_ATTR_COLD void Vlng___024root___dump_triggers__act(const VlUnpacked<QData/*63:0*/, 1> &triggers, const std::string &tag);
#endif  // VL_DEBUG

bool Vlng___024root___eval_phase__act(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_phase__act\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Body
    Vlng___024root___eval_triggers_vec__act(vlSelf);
#ifdef VL_DEBUG
    if (VL_UNLIKELY(vlSymsp->_vm_contextp__->debug())) {
        Vlng___024root___dump_triggers__act(vlSelfRef.__VactTriggered, "act"s);
    }
#endif
    Vlng___024root___trigger_orInto__act_vec_vec(vlSelfRef.__VnbaTriggered, vlSelfRef.__VactTriggered);
    return (0U);
}

void Vlng___024root___trigger_clear__act(VlUnpacked<QData/*63:0*/, 1> &out) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___trigger_clear__act\n"); );
    // Locals
    IData/*31:0*/ n;
    // Body
    n = 0U;
    do {
        out[n] = 0ULL;
        n = ((IData)(1U) + n);
    } while ((1U > n));
}

bool Vlng___024root___eval_phase__nba(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_phase__nba\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Locals
    CData/*0:0*/ __VnbaExecute;
    // Body
    __VnbaExecute = Vlng___024root___trigger_anySet__act(vlSelfRef.__VnbaTriggered);
    if (__VnbaExecute) {
        Vlng___024root___eval_nba(vlSelf);
        Vlng___024root___trigger_clear__act(vlSelfRef.__VnbaTriggered);
    }
    return (__VnbaExecute);
}

void Vlng___024root___eval(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Locals
    IData/*31:0*/ __VicoIterCount;
    IData/*31:0*/ __VnbaIterCount;
    // Body
    __VicoIterCount = 0U;
    vlSelfRef.__VicoFirstIteration = 1U;
    do {
        if (VL_UNLIKELY(((0x00000064U < __VicoIterCount)))) {
#ifdef VL_DEBUG
            Vlng___024root___dump_triggers__ico(vlSelfRef.__VicoTriggered, "ico"s);
#endif
            VL_FATAL_MT("/work/main/bench/ashslope_cosim.sv", 5, "", "DIDNOTCONVERGE: Input combinational region did not converge after '--converge-limit' of 100 tries");
        }
        __VicoIterCount = ((IData)(1U) + __VicoIterCount);
        vlSelfRef.__VicoPhaseResult = Vlng___024root___eval_phase__ico(vlSelf);
        vlSelfRef.__VicoFirstIteration = 0U;
    } while (vlSelfRef.__VicoPhaseResult);
    __VnbaIterCount = 0U;
    do {
        if (VL_UNLIKELY(((0x00000064U < __VnbaIterCount)))) {
#ifdef VL_DEBUG
            Vlng___024root___dump_triggers__act(vlSelfRef.__VnbaTriggered, "nba"s);
#endif
            VL_FATAL_MT("/work/main/bench/ashslope_cosim.sv", 5, "", "DIDNOTCONVERGE: NBA region did not converge after '--converge-limit' of 100 tries");
        }
        __VnbaIterCount = ((IData)(1U) + __VnbaIterCount);
        vlSelfRef.__VactIterCount = 0U;
        do {
            if (VL_UNLIKELY(((0x00000064U < vlSelfRef.__VactIterCount)))) {
#ifdef VL_DEBUG
                Vlng___024root___dump_triggers__act(vlSelfRef.__VactTriggered, "act"s);
#endif
                VL_FATAL_MT("/work/main/bench/ashslope_cosim.sv", 5, "", "DIDNOTCONVERGE: Active region did not converge after '--converge-limit' of 100 tries");
            }
            vlSelfRef.__VactIterCount = ((IData)(1U) 
                                         + vlSelfRef.__VactIterCount);
            vlSelfRef.__VactPhaseResult = Vlng___024root___eval_phase__act(vlSelf);
        } while (vlSelfRef.__VactPhaseResult);
        vlSelfRef.__VnbaPhaseResult = Vlng___024root___eval_phase__nba(vlSelf);
    } while (vlSelfRef.__VnbaPhaseResult);
}

#ifdef VL_DEBUG
void Vlng___024root___eval_debug_assertions(Vlng___024root* vlSelf) {
    VL_DEBUG_IF(VL_DBG_MSGF("+    Vlng___024root___eval_debug_assertions\n"); );
    Vlng__Syms* const __restrict vlSymsp VL_ATTR_UNUSED = vlSelf->vlSymsp;
    auto& vlSelfRef = std::ref(*vlSelf).get();
    // Body
    if (VL_UNLIKELY(((vlSelfRef.din & 0x80U)))) {
        Verilated::overWidthError("din");
    }
}
#endif  // VL_DEBUG
