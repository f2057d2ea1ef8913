Pindra bandpass section, amp A's loop at tune code 63, Middlebrook injection at its gates
.param code = 63
.csparam select_a = 1
.include $ROOT/benches/bpf_loop.inc
.end
