bias cell at rest
.include sources.sp

* supply
vdd vdd 0 {vdd}

* bias cell with EN and ENQ high
xdut vdd 0 ibias ib_pre ib_mul ib_lpf ib_ref ib_mulq ib_lpfq vcmi vda refcm vmid en enq off offq onq bias

* block mirror diodes, each with a meter in its source
* Sizes are those of the diodes in ota_fd, multiplier, ota_se and follower.
vmpre vdd spre 0
xdpre ib_pre ib_pre spre vdd sg13_hv_pmos w=20u l=2u ng=2 m=1
vmmul vdd smul 0
xdmul ib_mul ib_mul smul vdd sg13_hv_pmos w=8u l=2u ng=4 m=1
vmlpf vdd slpf 0
xdlpf ib_lpf ib_lpf slpf vdd sg13_hv_pmos w=10u l=1u ng=2 m=1
vmref vdd sref 0
xdref ib_ref ib_ref sref vdd sg13_hv_pmos w=10u l=1u ng=2 m=1
vmmulq vdd smulq 0
xdmulq ib_mulq ib_mulq smulq vdd sg13_hv_pmos w=8u l=2u ng=4 m=1
vmlpfq vdd slpfq 0
xdlpfq ib_lpfq ib_lpfq slpfq vdd sg13_hv_pmos w=10u l=1u ng=2 m=1

* gate loads on the levels, roughly those of the channel
* VCMI drives the preamp's common-mode pair, VDA eight regulator inputs and
* VMID the follower's input. The carrier pins float on REFCM, so REFCM carries
* no DC load and its own sink keeps its 10 uA.
cvcmi vcmi 0 0.5p
cvda vda 0 2p
crefcm refcm 0 1p
cvmid vmid 0 0.2p

* copy of the threshold replica MN12 on its node, for its vth
* The extracted cell renumbers its devices, so the threshold comes from a copy
* on the replica's node voltage. Its size must equal MN12's.
ent rnt 0 xdut.nt 0 1
xcopy rnt rnt 0 0 sg13_hv_nmos w=100u l=2u ng=10 m=1

.control
set num_threads=1

* settle from a short transient
* A failed operating point would go on as a transient without a word, so the
* figures are read at the end of one.
save all @n.xcopy.nsg13_hv_nmos[vth]
tran 0.1u 50u
let last = length(time) - 1
let ibias = i(vibias)[last]
let vth = @n.xcopy.nsg13_hv_nmos[vth]

* levels
let overdrive = 1e3 * (v(vcmi)[last] - vth[last])
let vda = v(vda)[last]
let refcm = v(refcm)[last]
let offset = 1e3 * (v(vmid)[last] - v(vdd)[last] / 2)
echo "vcmi_overdrive_mv = $&overdrive"
echo "vda_v = $&vda"
echo "refcm_v = $&refcm"
echo "vmid_offset_mv = $&offset"

* output currents against IBIAS
foreach block pre mul lpf ref mulq lpfq
  let ratio = i(vm{$block})[last] / ibias
  echo "ratio_{$block} = $&ratio"
end
.endc
.end
