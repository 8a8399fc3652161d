* vi_loop.sp  loop gain of the V-I converter
.include ip/luatic_vi.spice
.option num_threads=1

* ----------------------------------------------------------------------------
* Supply, reference and trim code 25
* ----------------------------------------------------------------------------
vdd     vdd     0       {vdd}
vrefs   vrefs   0       0.5
rref    vrefs   vref    10k
vtrim0  trims0  0       {vdd}
vtrim1  trims1  0       0
vtrim2  trims2  0       0
vtrim3  trims3  0       {vdd}
vtrim4  trims4  0       {vdd}
vtrim5  trims5  0       0
rtrim0  trims0  trim0   1k
rtrim1  trims1  trim1   1k
rtrim2  trims2  trim2   1k
rtrim3  trims3  trim3   1k
rtrim4  trims4  trim4   1k
rtrim5  trims5  trim5   1k

* ----------------------------------------------------------------------------
* Converter, opened between amplifier output and follower gate
* ----------------------------------------------------------------------------
xamp    vdd 0 vref top ibias out                        luatic_vi_amp
xstage  vdd 0 vref gate top ia ib ibias init            luatic_vi_stage
xres    vdd 0 top trim0 trim1 trim2 trim3 trim4 trim5   luatic_vi_res

* loop break
lbreak  out     gate    1e15
cinject gate    inject  1
vinject inject  0       dc 0 ac 1

* The amplifier output keeps its real load, a second follower stage biased
* from the same node, because the open break leaves it unloaded otherwise.
xload   vdd 0 vref out topl ial ibl ibiasl initl        luatic_vi_stage
xresl   vdd 0 topl trim0 trim1 trim2 trim3 trim4 trim5  luatic_vi_res
vial    ial     0       0.25
vibl    ibl     0       0.25
cbiasl  ibiasl  0       1.3p

* ramp loads held near 0.25 V
cia     ia      0       1p
lia     ia      iah     1e15
via     iah     0       0.25
cib     ib      0       1p
lib     ib      ibh     1e15
vib     ibh     0       0.25

* bias copies of the other blocks and line wire estimate
cbias   ibias   0       1.3p

.control
op
let vr = v(top)
echo "vr_v = $&vr"

ac dec 40 0.01 100meg
let lg = -v(out)/v(gate)
wrdata loop.txt lg

* the post script reads the margin and the unity frequency from the record
let lgdb = db(lg)
meas ac dc_gain_db find lgdb at=0.01
.endc
.end
