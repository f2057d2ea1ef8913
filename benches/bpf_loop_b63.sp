Pindra bandpass section, amp B's loop at tune code 63, Middlebrook injection at its gates
.param code = 63
.csparam select_a = 0
.include $ROOT/benches/bpf_loop.inc
.end
