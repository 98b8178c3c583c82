Bedra single-stage folded cascode, intrinsic gain and differential gain at the ends of the output swing

* Stage-1 scale, 400 uA: 160 uA in the input pair and 120 uA in each output branch. The lengths of the
* cascodes, sinks and sources are those of the built first stage times scale, at the same W/L.
.subckt folded inp inn outp outn sink_level source_level vdd vss scale=1
xtail tail bn_tail vss vss sg13_lv_nmos w=32u l=0.5u ng=8
xinp fold_n inp tail vss sg13_lv_nmos w=40u l=0.2u ng=8
xinn fold_p inn tail vss sg13_lv_nmos w=40u l=0.2u ng=8
xsrcp fold_p bp_cm vdd vdd sg13_lv_pmos w={133.33u*scale} l={0.3u*scale} ng=40
xsrcn fold_n bp_cm vdd vdd sg13_lv_pmos w={133.33u*scale} l={0.3u*scale} ng=40
xpcp outp bpc fold_p vdd sg13_lv_pmos w={100u*scale} l={0.2u*scale} ng=10
xpcn outn bpc fold_n vdd sg13_lv_pmos w={100u*scale} l={0.2u*scale} ng=10
xncp outp bnc sink_p vss sg13_lv_nmos w={120u*scale} l={0.5u*scale} ng=12
xncn outn bnc sink_n vss sg13_lv_nmos w={120u*scale} l={0.5u*scale} ng=12
xsinkp sink_p bn vss vss sg13_lv_nmos w={40u*scale} l={0.5u*scale} ng=10
xsinkn sink_n bn vss vss sg13_lv_nmos w={40u*scale} l={0.5u*scale} ng=10

* BIAS
* Replicas at a tenth of the current. sink_level and source_level set the drain voltages of the sinks
* and the sources through the cascode gates.
itail_bias vdd bn_tail dc 16u
xtail_bias bn_tail bn_tail vss vss sg13_lv_nmos w=3.2u l=0.5u ng=1
isink_bias vdd bn dc 12u
xsink_bias bn bn vss vss sg13_lv_nmos w={4u*scale} l={0.5u*scale} ng=1
incasc_bias vdd bnc dc 12u
xncasc_bias bnc bnc sink_level vss sg13_lv_nmos w={12u*scale} l={0.5u*scale} ng=1
ipsrc_bias bp vss dc 20u
xpsrc_bias bp bp vdd vdd sg13_lv_pmos w={13.33u*scale} l={0.3u*scale} ng=4
ipcasc_bias bpc vss dc 12u
xpcasc_bias bpc bpc source_level vdd sg13_lv_pmos w={10u*scale} l={0.2u*scale} ng=1

* The common-mode loop is ideal. It holds the output common mode at vcm and leaves the differential
* gain to the transistors.
bcm bp_cm vss v = v(bp) + 10 * ((v(outp) + v(outn)) / 2 - 0.55)
.ends folded

vvdd vdd 0 dc {vdd}

* INTRINSIC GAIN
* Each device takes its current from a source into its drain, and a slow loop sets its gate so that
* the drain sits vds_probe from its source rail. The loop is open at 1 kHz, so the drain swing for
* 1 V on the gate is gm/gds.
vprobe probe 0 dc 0.3
vprobe_top vdd probe_top dc 0.3

iinput vdd d_input dc 20u
xinput d_input g_input 0 0 sg13_lv_nmos w=10u l=0.2u ng=2 $ input pair, 2 uA/um
vac_input g_input gf_input dc 0 ac 1
einput s_input 0 d_input probe 1000
rinput s_input gf_input 1meg
cinput gf_input 0 1

incasc vdd d_ncasc dc 10u
xncasc d_ncasc g_ncasc 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 $ nmos cascode, 1 uA/um
vac_ncasc g_ncasc gf_ncasc dc 0 ac 1
encasc s_ncasc 0 d_ncasc probe 1000
rncasc s_ncasc gf_ncasc 1meg
cncasc gf_ncasc 0 1

insink vdd d_nsink dc 30u
xnsink d_nsink g_nsink 0 0 sg13_lv_nmos w=10u l=0.5u ng=2 $ nmos sink, 3 uA/um
vac_nsink g_nsink gf_nsink dc 0 ac 1
ensink s_nsink 0 d_nsink probe 1000
rnsink s_nsink gf_nsink 1meg
cnsink gf_nsink 0 1

ipcasc d_pcasc 0 dc 12u
xpcasc d_pcasc g_pcasc vdd vdd sg13_lv_pmos w=10u l=0.2u ng=2 $ pmos cascode, 1.2 uA/um
vac_pcasc g_pcasc gf_pcasc dc 0 ac 1
epcasc s_pcasc 0 d_pcasc probe_top 1000
rpcasc s_pcasc gf_pcasc 1meg
cpcasc gf_pcasc 0 1

ipsource d_psource 0 dc 15u
xpsource d_psource g_psource vdd vdd sg13_lv_pmos w=10u l=0.3u ng=2 $ pmos source, 1.5 uA/um
vac_psource g_psource gf_psource dc 0 ac 1
epsource s_psource 0 d_psource probe_top 1000
rpsource s_psource gf_psource 1meg
cpsource gf_psource 0 1

* DOUBLED LENGTHS
insink_long vdd d_nsink_long dc 30u
xnsink_long d_nsink_long g_nsink_long 0 0 sg13_lv_nmos w=20u l=1u ng=2
vac_nsink_long g_nsink_long gf_nsink_long dc 0 ac 1
ensink_long s_nsink_long 0 d_nsink_long probe 1000
rnsink_long s_nsink_long gf_nsink_long 1meg
cnsink_long gf_nsink_long 0 1

ipsource_long d_psource_long 0 dc 15u
xpsource_long d_psource_long g_psource_long vdd vdd sg13_lv_pmos w=20u l=0.6u ng=2
vac_psource_long g_psource_long gf_psource_long dc 0 ac 1
epsource_long s_psource_long 0 d_psource_long probe_top 1000
rpsource_long s_psource_long gf_psource_long 1meg
cpsource_long gf_psource_long 0 1

* AMPLIFIERS
xshort inp inn outp outn sink_level source_level vdd 0 folded scale=1
xlong inp inn outp_long outn_long sink_level source_level vdd 0 folded scale=2
vsink sink_level 0 dc 0.15
vsource vdd source_level dc 0.15

* INPUT
vcmi cmi 0 dc 0.6
vdiff diff 0 dc 0
einp inp cmi diff 0 0.5
einn inn cmi diff 0 -0.5

.control
* INTRINSIC GAIN AT TWO DRAIN VOLTAGES
op
ac lin 1 1k 1k
let nmos_input_gain_300mv = mag(v(d_input))
let nmos_cascode_gain_300mv = mag(v(d_ncasc))
let nmos_sink_gain_300mv = mag(v(d_nsink))
let pmos_cascode_gain_300mv = mag(v(d_pcasc))
let pmos_source_gain_300mv = mag(v(d_psource))
let nmos_sink_long_gain_300mv = mag(v(d_nsink_long))
let pmos_source_long_gain_300mv = mag(v(d_psource_long))
print nmos_input_gain_300mv nmos_cascode_gain_300mv nmos_sink_gain_300mv pmos_cascode_gain_300mv pmos_source_gain_300mv
print nmos_sink_long_gain_300mv pmos_source_long_gain_300mv

alter vprobe dc = 0.12
alter vprobe_top dc = 0.12
op
ac lin 1 1k 1k
let nmos_input_gain_120mv = mag(v(d_input))
let nmos_cascode_gain_120mv = mag(v(d_ncasc))
let nmos_sink_gain_120mv = mag(v(d_nsink))
let pmos_cascode_gain_120mv = mag(v(d_pcasc))
let pmos_source_gain_120mv = mag(v(d_psource))
let nmos_sink_long_gain_120mv = mag(v(d_nsink_long))
let pmos_source_long_gain_120mv = mag(v(d_psource_long))
print nmos_input_gain_120mv nmos_cascode_gain_120mv nmos_sink_gain_120mv pmos_cascode_gain_120mv pmos_source_gain_120mv
print nmos_sink_long_gain_120mv pmos_source_long_gain_120mv

* DIFFERENTIAL GAIN OVER THE OUTPUT SWING
* The ends are the outputs at vcm +/- 0.3 V (0.6 V differential). The cascode gates are searched for
* the best gain there, which favours the single stage.
set end_short = -100
set end_long = -100
foreach sink 0.1 0.125 0.15 0.2
  foreach source 0.1 0.125 0.15 0.2
    alter vsink dc = $sink
    alter vsource dc = $source
    dc vdiff -40m 40m 10u
    let output = v(outp) - v(outn)
    let output_long = v(outp_long) - v(outn_long)
    let gain = deriv(output)
    let gain_long = deriv(output_long)
    meas dc top find gain when output=0.6
    meas dc bottom find gain when output=-0.6
    meas dc middle find gain when output=0
    meas dc top_long find gain_long when output_long=0.6
    meas dc bottom_long find gain_long when output_long=-0.6
    meas dc middle_long find gain_long when output_long=0
    let ends = 20 * log10(min(top, bottom))
    let ends_long = 20 * log10(min(top_long, bottom_long))
    let middles = 20 * log10(middle)
    let middles_long = 20 * log10(middle_long)
    echo "sink $sink V, source $source V below vdd: built lengths $&middles dB in the middle, $&ends dB at the ends; doubled $&middles_long dB, $&ends_long dB"
    if ends > $end_short
      set end_short = $&ends
      set middle_short = $&middles
      set sink_short = $sink
      set source_short = $source
    end
    if ends_long > $end_long
      set end_long = $&ends_long
      set middle_long = $&middles_long
      set sink_long = $sink
      set source_long = $source
    end
  end
end

* FIGURES
echo "end_gain_db = $end_short"
echo "middle_gain_db = $middle_short"
echo "sink_v = $sink_short"
echo "source_v = $source_short"
echo "end_gain_long_db = $end_long"
echo "middle_gain_long_db = $middle_long"
echo "sink_long_v = $sink_long"
echo "source_long_v = $source_long"
.endc
.end
