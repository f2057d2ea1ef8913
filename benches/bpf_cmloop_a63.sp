Pindra bandpass section, amp A's common-mode loop at tune code 63, Middlebrook injection in phase at its follower outputs
.param code = 63
.csparam select_a = 1
.include $ROOT/benches/bpf_cmloop.inc
.end
