/* Generated code: do not edit. */
VL_DATA(8,din,6,0)
