Pindra bandpass section, amp A's loop at tune code 0, Middlebrook injection at its gates
.param code = 0
.csparam select_a = 1
.include $ROOT/benches/bpf_loop.inc
.end
