# FLL pump: channel charge of switched-off current copies (drill_fllcp)

Seen in: the unit bench of the FLL pump (`benches/unit/drill_fllcp_tb.sp`) at tt, first pump design
(a run not kept): a 2.12 ns up pulse delivered 82.8 fC instead of 41 fC (dn: 77.8 fC
instead of 42 fC), and nbias/pbias were kicked by 68 mV and 82 mV.

Cause: the pump switched the drains of its current copies (pfet 4/2 m = 4, nfet 2/2 m = 4) to vctrl or
to nothing. Between pulses each copy sat at Vds = 0 in deep triode; at turn-on its large L = 2 um channel
and its drain node dumped their charge into vctrl and coupled into the shared bias lines.

Fix: current steering. Each copy always carries its current while en = 1, into vctrl or into a dump
path (a pmos to vss for the source, an nmos from vdd for the sink), which parks the drain near mid-range,
so the copies stay in saturation. The excess charge of a 2 ns pulse is now -0.9 fC (up) and -1.6 fC (dn)
and the bias lines move by 3.5 mV and 1.7 mV at tt (`benches/unit/drill_fllcp_tb.sp`, tt). The price is
2 x 20 uA from vdd while en = 1; en = 0 still turns everything off.
