/* Generated code: do not edit. */
VL_DATA(16,dout,13,0)
