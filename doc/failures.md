# Design failures

Each entry is a failure met while designing, with its cause and fix. Figures up to the drawing of
the core are from schematic runs at the corner named, and the entries on the drawing from runs with
the extracted core.

## Supply ripple gained through the load rail

The first cut fed each load from its rail through one section of 8 ohm and 3 pF. With the bypass
return inductance in the netlist the supply bench read +8 dB at 60 GHz (tt) against a limit of
-15 dB. Driving each path on its own showed the rail as the cause, with the CB base feeds at -37 dB.
The collector is a current source, so c1 follows vr almost whole, and the 3 pF cap behind 10 pH of
return is near 3 ohm at 60 GHz, which an 8 ohm section divides by only 9 dB. Stage 2 then amplifies
the ripple on c1. The rails now have two sections each, of 40 ohm (stage 1) and 25 ohm (stage 2).

## Noise figure over 7 dB at ss_hot

The first tuned network reached 7.85 dB at 61 GHz (ss_hot). The per-device noise of that run put
the stage 1 CB device first, ahead of the CE. The stage 1 notch (101 pH, 133 fF) showed only 18 to 35
ohm of reactance in the passbands, so it pulled the cascode node low there and let the base
resistance noise of the CB reach the collector. The notch coils now start at 200 pH,
and the networks were tuned again around them. The noise figure is 5.2 dB at ss_hot.

## Stage currents below ten times the reference

The first mirror ran the stages at 0.90 to 0.92 of ten times the current into iref. The mirror
itself was exact, as device probes of the ss_hot operating point showed. The shortfall was the base
current of three devices drawn from iref, and the DC drop of the stage 1 emitter coil, whose series
loss resistor carries DC too. Retuning took Le1 from 100 pH to 51 pH, which brought the stages to
0.91 to 0.96. A 7 ohm trim in the reference emitter then centred typical but left ss_hot at 0.93,
because the base current share grows as beta falls to 300 there. The fix that tracks beta is a
reference base resistor 4.5 kOhm above 10 (Rf + Rb), whose drop of the reference's own base
current scales as 1/beta too, with a 3 ohm emitter trim for the coils. The ratio is now within 2%
of 1 at every corner.

## Source resistor not at 290 K

A noise deck with the source resistor set by dtemp from ngspice's temper variable, or by temp=16.85,
did not give 4kT0R. The first gave no source noise at all. The noise bench now reads the corner's
temperature back from the load resistor after the operating point and alters the source
resistor's dtemp to 290 K, and figures.py refuses a noise figure under 0 dB.

## The notch fault slips past the rejection row

On the first circuit a pF-for-fF slip in the stage 2 notch capacitor took rejection from 33.2 dB to
24.7 dB at ss_cold, still above the 20 dB row, because the dual-band loads have 40 GHz zeros of their
own and the stage 1 notch still works. After the retune with coil capacitance the resonators are
staggered, and the same slip in stage 2 moved no row at all (35.6 dB at tt, against the 35 dB of
the project row rejection_typical). The planted slip is now in the stage 1 notch, which is tuned
closest to 40 GHz. It left 29.0 dB at ss_cold, so the entry against the rejection row stayed a
listed miss, and rejection_typical caught it at 32.7 dB. The retune on the extracted core took
typical rejection to 43.3 dB, and the same slip now leaves 38.6 dB at tt and 33.5 dB at worst
(ss_hot). Neither row sees it, and both entries are listed misses. A slip in notch 2 instead leaves
41.4 dB at tt and 35.5 dB at ff_cold. With four staggered resonators, no rejection row can tell
one dead notch. With the drawn wires' resistance in, the slip leaves 37.4 dB at tt and 30.9 dB at
ss_hot. The resonators bench now catches it, as notch 1's series resonance falls to 1.6 GHz against
its window of 40 to 45 GHz.

## Coil capacitance detuned every network

The coils first had no capacitance. With the substrate pi of a 6 um one-turn TopMetal2 loop added
and no retune, the typical run read 10.8 dB of rejection and -5.1 dB of S11, and ss_hot only 1.6 dB
of S21 and 2.5 dB of rejection. The 640 pH input shunt coil and the 786 pH output shunt coil
resonated on their own near 32 and 26 GHz, and the 372 pH series branch of load 2 near 54 GHz. We
retuned every network with the pi in place and no coil above 286 pH, which put every self-resonance
at 69.8 GHz or more. The coil_self_resonance row now guards the lowest.

## Output coils returned through the input ground

With the substrate pi of every coil tied to vss, mu with 10 pH in each ground pin fell to -0.49 at
64 GHz (tt, before the retune), and S12 rose from -67 dB to -25 dB at 61 GHz. The output shunt coil
alone put 47 fF from rfout onto vss, so output current flowed through the input side's pin. The
substrate under each coil is held by the ring around it, so we return each coil's pi to the ground
of its own network, which puts the interstage, notch 2, load 2 and output coils on vss_out. On the
same untuned circuit mu then read 1.03.

## Responses tuned off their bands

The first retune met the gain rows by putting the 24 GHz peak near 28 GHz, 9.4 dB above the mean of
its band at tt, so that the slow corners would pull it down into the band. At ff_cold the output was
then badly matched at 24 GHz (S22 -0.5 dB) with 26 dB of gain just above the band, and mu with
10 pH in each ground pin fell to 1.02 there. The retune that followed held each band's peak within
2 dB of the band mean at tt and kept S22 in the bands near -5 dB or better.

## CB base bypass oscillated above the mu range

With each 2 pF CB base bypass as one 37 um plate and a return as long as its side (18.5 pH), the
retuned circuit rang on by itself near 175 GHz at tt and broke into a 28 GHz oscillation of
125 mV at the output at ff_cold, which took the three-tone margin to -1.5 dB there. mu was 1.07 or
more from 1 to 100 GHz all the while, because an S-parameter sweep cannot see a loop inside the
two-port. Kicking the cascode nodes in a transient showed it, and setting the base returns to 5 pH
stopped it at every corner, while 9 pH still rang at ff_cold. Each CB base bypass is now four
0.5 pF plates around the device, each on a return of its own (19 um at the fix, 21.8 um as drawn),
and the ringing row guards it.

## Load rail pads out of reach of the load coils

The first floorplan put each stage's rail and filter plates together in the top band, with the vr
pad on the core's side edge, about 250 um from the c pad. A 119 pH load coil cannot span that, and a
route to bring vr down beside c would have put some 75 pH in series with the rail bypass, which is
the load's ground at RF. The rail plates now stand beside each collector pad and the vr pad is
7.5 um from the c pad. Only the filter plates, on the quieter first section, stay in the top band.

## Interstage base coil shorter than the line it stands for

The interstage on the schematic had a 9 pH base coil, and its comment said most of the match was in
load 1. With the bias between the stages, the c1 pad and the b2 pad are 121 um apart, so the coil
from one to the other is at least 60.5 pH. layout/core.py now prints that line, tests/test_layout.py
holds the coil at or above it, and the retune on the extracted core set it to 63.5 pH.

## First drawing failed DRC

The first run of the kit's DRC deck on the drawn core found four rules broken. Joining strips of
TopMetal1 ended less than 1.64 um past the edge of a plate's TopMetal1, which left corners closer
than the width rule allows, and one strip stood 0.05 um off the via stack it met, which left a
notch. The via stack under each Rb had one cut, so its Metal2 and Metal3 fell under the minimum
area. Each joining strip now runs at least 3 um into the plate it meets and matches its stack's
width, and the Rb stacks have two cuts.

## Two vss islands joined only by the substrate

The first LVS run found the emitter trim reaching the rest of vss only through the substrate. The
right ground strip, the feed 2 plates and the trim were tied together in metal but not to the left
strip, where vss is labelled. Magic joined them through the substrate, and netgen matched, but
signoff refuses a net that is whole only through the well or substrate. A Metal5 bridge across the
centre column now joins both strips.

## Stage 2's wiring capacitance returned through the input ground

With the networks tuned on the schematic and the extracted core in place, mu with 10 pH in each
ground pin fell from 1.11 to 0.85 at ff_cold, near 85 GHz. mu with ideal grounds stayed at 1.26.
Removing only the extracted capacitance from stage 2's nets to vss took it back to 1.11. That
capacitance is wiring over the substrate, which sits on vss, the input side's pin. It couples the
output stage into the input ground, as the coil pi did before it moved to the ground of its own
network (Output coils returned through the input ground). The substrate cannot move to vss_out. We
retuned every network on the extracted core with mu_ground in the search, which brought it to 1.065
at ff_cold.

## Full-height leads detuned the 60 GHz band

The first drawing for the wire budgets ran every RF lead on every metal from Metal2 or Metal3 up
to TopMetal2, from the device to its pad. The resistances came out well inside their budgets, but
the extracted core gained 23 fF at c1, 10 fF at x1, 11 fF at e1 and 7 fF at b1, mostly from the lower
metals over the substrate. The 60 GHz response moved down, and S21 at 61 GHz read 8.5 dB at ss_hot.
Each lead now uses the lower metals only where it climbs from the device, and runs to its pad on
TopMetal2 alone, which left 8 fF more at c1 than before and S21 of 11.7 dB at ss_hot.

## A notch in TopMetal1 at the rail pad

Widening the rail's TopMetal1 to the vr pad left a 0.15 um gap between the pad's TopMetal1 and the
top plate of the rail capacitor above it, which failed TM1.b and MIM.e. The strip now runs from the
pad into the plate's TopMetal1, past the capacitor's edge, as the first drawing's strip did.

## Trap resonance read from the coil current

The resonators bench first took each trap's current in its coil's inductor. Below a few GHz the
load's parallel coil shorts c to vr, and most of that current flows into the coil's substrate
capacitance, so trap 1 showed a false series resonance at 1.35 GHz. The bench now divides the voltage
across the trap by the current that leaves it through the trap capacitor, and reads 40.2 GHz at tt.

## Route resistance cost the 60 GHz band at ss_hot

With the route resistors and the redrawn leads in, S21 at 61 GHz fell from 13.8 dB to 11.7 dB at
ss_hot, while tt held 17.1 dB. The balance stretch row went from 0.90 dB to 2.67 dB there. The
search of `make retune` over both load tanks raised the least S21 over tt, ss_hot and ff_cold to
13.2 dB only by taking 2.6 dB off tt, so we kept the tune. Every binding row still holds, with
2.7 dB to spare on S21 at ss_hot.

## 24 GHz compressed 6 dB before 60 GHz

The first compression runs on the extracted core read ip1db_24 of -25.8 dBm at ss_cold against
-19.3 dBm for ip1db_60. Stage 2's input sets compression at 24 GHz, and the interstage matched it
fully there. We first cut the interstage DC block from 72.5 fF to 55 fF, which lifted ip1db_24 to
-24.1 dBm at ss_cold and met the balance goal at every corner, and set the large-signal rows from
that design. `make crossed` then read S21 of 8.9 dB at 23.5 GHz with slow HBTs and fast passives at
85 C, below the 9 dB of the specification. The block is now 60 fF, which gives stage 2 1.2 dB less
24 GHz drive, lifts ip1db_24 to -24.7 dBm at ss_cold and leaves 9.5 dB at that crossing. Two of the
rows set from 55 fF, iip3_24 and desense_60_by_24, came down by 1 dB with it. The runs of each block
size, and of a larger stage 2 emitter coil that gained less, are in the studies.

## Intermodulation read the tanks' ring

The first intermodulation runs read a 24 GHz product slope of 3.95 dB for each dB at tt. After the
0.5 ns that the compression levels settle, the 24 GHz tanks still ring 63 dB below the tone in the
bins beside it, and the products at -40 dBm are only 6 to 11 dB above that. The intermodulation
records now settle for 1 ns, where the ring is 84 dB down, and the 60/61 GHz pair starts at -32 dBm,
as its products at -40 dBm sit near the solver's noise. The mean slopes now read 2.8 to 3.2 at the
four corners.

## The search and the figures disagreed on one level

The desense search at ff_cold once failed with a bracket 5 dB wide. The deck steered the bisection
with a gain summed over one sample more than the whole periods, which put the fall at -25 dBm over 1
dB where benches/figures.py read 0.995 dB, so the search went below a level that had not crossed.
The deck now drops the record's last sample, and both sums agree to 1e-4 dB.

## The model could not follow the chain's first nanoseconds

The model bench first compared the model's ip1db_24 with the chain searched as the compression bench
searches it, after 0.5 ns of settling, and missed by 1.9 dB at ff_cold with the 72.5 fF interstage
block. In the chain, stage 2's base sags for about 1.5 ns after a 24 GHz tone turns on, which the
cut stages do not show, and a model with no memory cannot follow it. The model bench now searches
the chain after 1.5 ns of settling with its own deck, benches/model_compression.sp, and the
compression bench keeps the plan's 0.5 ns. The settling study gives the fall in both windows and
after 100 ns.

## A small tone left on as the blocker

The power sweep behind the desensitisation plot left its 24 GHz small tone on at -40 dBm when it
went on to sweep 24 GHz as the blocker of the 61 GHz tone, so that ladder's reference had the
blocker on. The desense plot now reads its records with the desense bench's function, which refused
the reference, and the deck turns the tone off before that ladder.

## Low power cost more gain than the half-current estimate

The plan's estimate, made by halving the bench's iref before the modes existed, read S21 of 7.2 dB
at ss_hot. The drawn low-power mirror reads 6.3 dB there in the first low-power run with the
extracted core, and 9.2 dB at tt. The networks stay tuned for full current, as planned, and we set
the low-power rows from that run, so s21_min_lp holds 6 dB. The design review put the current that
9 dB at ss_hot needs at about 0.6 of full.

## The model misses low-power compression at the slow corners

The model's low-power stages come from their own single-tone runs, and the model's ip1db_24 in low
power matches the chain within 0.1 dB at tt. At ss_cold and ss_hot the chain's gain in low power
falls slowly from about -30 dBm and crosses 1 dB on that slow part, 4 to 7 dB below the model's
point, which a limiter fitted near the steep fall cannot show. No row held the model's low-power
compression then. The fits now come from ladders in the whole chain, with a shape in each band
(below), and the model_compression_24_lp and model_compression_61_lp rows hold both points.

## A vcc branch over the bias plates cost stability margin

The mode inverters first sat at the top edge, each fed by a 4 um TopMetal2 branch from the vcc trunk
over the 10 pF bias plates. In the extracted core that added 10 to 13 fF from each feed node to vcc
and 14 fF from vcc to vss, and mu_ground at ff_cold fell from 1.068 to 1.025. Putting either
capacitance back to its old value in the extracted netlist recovered part of it (1.054 and 1.045),
and a branch round the plates over bare substrate was worse (1.023). The inverters now sit under the
trunk on short stacks, with only narrow logic lines up the centre column, and mu_ground reads 1.069
there again.

## The model bench stopped under the planted emitter-coil fault

With the planted unit slip in stage 1's emitter coil, stage 1 in low power runs at about 0.2 mA, and
its 24 GHz gain rose with level at tt and needed a limiter shape sharper than the fit's range at
ss_hot. The model bench stopped on both, so the fault's row had no value instead of a failing one.
The fit now takes a stage that does not compress at either level as the earliest limiter that its
runs allow, and a curve beyond the shape range takes the nearer end of the range. Under the fault
the model's own 24 GHz gain now reads -2.9 to -0.3 dB at the four corners, below its 9 dB row.
Those fallbacks later went, as they also hid fits that did not follow the chain (below). The fault's
model entry now runs the model bench, which writes the small-signal file for the linear model and
fits no compression.

## The crossed corners read an at point as the standby bench's figures

benches/runner.py took the first line that signoff sim prints as the run's figures. A row with an
at table, such as standby_current, makes signoff print the lines of its temperature and supply
points ahead of the corner's own line, so `make crossed` refused the standby runs. The runner now
skips those lines and reads the corner's own, and its tests cover the order.

## The cut stages missed the chain's compression

The model's stage fits came from the chain cut at the stage 1 collector node, with 50 ohm ports, and
from levels set at tt. The figures here come from `signoff sim` runs of the compression benches and
one-off decks, all with the extracted core. With levels set from a ladder at each corner the fits
became sound, but the model's low-power 61 GHz point still read 1.5 dB below the chain's at tt, and the chain's low-power
24 GHz point at ss_cold, -22.7 dBm, lay where the cut stages together fell by under 0.5 dB. In the cut,
stage 1 drives 50 ohm instead of the load tank and stage 2, so its 61 GHz 1 dB point sat near -5 dBm
against -16 dBm in place, and stage 2 driven alone fell more slowly than in the chain, where stage 1's
drive moves the bias that both stages share. The ladders now drive the whole chain at rfin and read
each stage in place, stage 1 to c1_edge and stage 2 from there to rfout.

## Stage 2 read past stage 1's cliff

In low power at ff_cold stage 1 falls by 23 dB between -10.5 and 0 dBm at 24 GHz, so the wave into
stage 2 shrinks while stage 2's own gain still falls, and the fit put stage 2's 1 dB point at a
tenth of its true wave. The model's low-power ip1db_24 read -25.6 dBm against -9.6 dBm (model
against the extracted chain, from records of a `signoff sim` run of model_compression_61_lp). Stage 2 now
counts only the rungs where its wave still grows, and where it has not fallen by then a second deck
drives it alone from c1_edge.

## One shape a stage missed 61 GHz in low power

Each stage first had one shape, fitted at 24 GHz. In low power stage 1 falls off a cliff at 24 GHz
and softly at 61 GHz, so the 61 GHz limiter took the cliff's shape and fell too late, and the model's
low-power ip1db_61 read 2.2 dB above the chain's at ss_hot and 1.2 dB at ss_cold (`signoff sim` of
model_compression_61_lp, model against the extracted chain). Each stage now has a shape at 24 and at
60 GHz, and the errors there are 0.01 and 0.34 dB in the main run of `signoff run`.

## The rung past the 1 dB point set the shape

At ff_cold at full power stage 1 in the extracted chain (`signoff sim` of model_compression_24)
falls by 0.2 to 0.3 dB from -20 dBm, rises by 0.3 dB at -14 dBm and
falls by 2.1 dB at -11 dBm. With that last rung in the least squares the shape went past the range's
sharp end and the bench refused the fit. The rungs past the 1 dB point now set only where the point
lies, and the shape follows the rungs below it.

## The injection deck read a vector as a variable

The first injection deck took its reference gain with $gain_a, which names a variable, where the
gain is a vector and needs $&gain_a, and it named its reference record 24_reference, which ngspice
read as the number 24. ngspice stopped with "gain_a: no such variable", and the bench failed at tt.
Both now follow the large-signal deck.

## In-band intermodulation off third order at -36 dBm

The first in-band study ran the 23.9/24.1 GHz pair at the intermodulation bench's -40 and -36 dBm,
and its figures stopped at ss_cold, ss_hot and ff_cold, where one product rose by 3.9, 4.1 and 3.6 dB
for each dB. One-off ladders of the pair from -48 to -36 dBm with the extracted core showed both
products rising by 3.0 to 3.4 dB for each dB up to -40 dBm, and the intercept from -44 dBm within
0.15 dB of the one from -48 dBm. The pair now runs at -44 and -40 dBm. In the same run the 59.9/60.1
GHz pair's smaller product at ff_cold rose by only 2.25 dB for each dB from -32 to -28 dBm, while
the larger one, which sets the intercept, rose by 2.83. At 0.2 GHz spacing one product can pass
through a partial null, so the in-band figures hold only the larger product to a third-order slope.

## The node bar stood 0.23 um from the emitter strip

Each stage's cascode node bar on Metal2 started 0.23 um above the CE device's emitter strip. Both
are wider than 0.39 um and run side by side for 18.5 um, so rule M2.e asks 0.24 um. The kit's deck,
and with it signoff's DRC, passed the core, because it checks M2.e as a shielded separation between
the metal and its wide part, where each wide line's own copy hides the edge that faces its
neighbour. The bar now starts 0.24 um above the strip, and layout/spacing.py runs the wide-line
rules without shielding.
