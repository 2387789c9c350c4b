* =====================================================================
* loop_filter.sp : second-order passive loop filter
* =====================================================================

.subckt loop_filter vdd vss vctrl rval=2.0k c1val=88p c2val=2.9p

Rzero    vctrl  zero  {rval*res_scale}
Cint     zero   vss   {c1val*cap_scale}
Cripple  vctrl  vss   {c2val*cap_scale}

Cw_zero zero vss {0.15f*wire_scale}

.ends loop_filter
