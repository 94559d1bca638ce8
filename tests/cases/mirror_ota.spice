* halves of an OTA with one source coupling and one small coupling off their mirrors
.subckt ota inp inn outp outn vdd vss
C0 inp drainp 6f
C1 inp drainp 4f
C2 inn drainn 10.1f
C3 inp source2p 1.5f
C4 inn source1n 1.2f
C5 inp vss 0.05f
C6 inn vss 0.051f
C7 inp mirrorn_tap 0.02f
C8 inp inn 1.7f
C9 outp outn 0.3f
C10 inp gate 4.1e-14
C11 inn gate 4.1e-14
.ends ota
