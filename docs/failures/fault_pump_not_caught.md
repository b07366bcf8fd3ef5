# Fault: the pump's degeneration three times too long stopped bench model instead of failing a row

**Seen.** The CI run at commit d600fdf (`signoff run signoff/drill.toml` in `.ci/run` on a clean clone): the
fault pump_degeneration_length (RD 268.2 um, three times its 89.4 um) was not caught. Its faulty copy's bench
model gave bandwidth_low 0.72 MHz at tt, but at ss_hot and ff_cold it stopped in the block measurements
("code 0: the saturating charges ... do not bound the near ones"), and a run that stops is no catch.

**Cause.** At a third of the pump's transconductance the charge of code 0's shortest pulse is so small that
its zero-input charge (the steering devices' share, which does not shrink with g_m) is as large as the charge of
the cycles near lock: the detector's own check that the saturating cycles bound the near ones fails, as it
should for a pump that weak. The slip was larger than the bench measures.

**Fix.** The planted slip is a factor of two (RD 178.8 um, two 89.4 um segments written as one): the pump's
g_m falls to about 0.6 of its design, every corner's bench model runs to its end, and bandwidth_low fails at
every corner (1.05 / 1.34 / 0.97 MHz at tt / ss_hot / ff_cold, against 1.85 / 2.39 / 1.68 MHz without it;
bench model on a patched copy, `signoff sim signoff/drill.toml model --corner CORNER`).
