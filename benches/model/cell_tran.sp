Varline model bench, cell compression in place

.include setup.spice

* supply and pins
vsup vcc 0 {vdd}
xiref iref vcc 0 iref_source
vdir dirsrc 0 {dirlevel*vdd}
rdir dirsrc dir 1k
rmode mode 0 1k

* the macro, its ports terminated and its line ends held at DC
* The coils are left out, so the line ends meet no cell: 1 Gohm only gives them a DC path.
xmacro rf1 rf2 vcc 0 iref dir mode pa a1 a2 a3 a4 ta tb b1 b2 b3 b4 pb varline_macro
rrf1 rf1 0 50
rrf2 rf2 0 50
rpa pa 0 1g
rpb pb 0 1g
rta ta 0 1g
rtb tb 0 1g

* line node feeds at the amplifier's operating point
* 10 nH is 630 ohm at 10 GHz, so the 25 ohm terminations set the load
vfa1 fa1 0 {va1}
vfa2 fa2 0 {va2}
vfa3 fa3 0 {va3}
vfa4 fa4 0 {va4}
vfb1 fb1 0 {vb1}
vfb2 fb2 0 {vb2}
vfb3 fb3 0 {vb3}
vfb4 fb4 0 {vb4}
lfa1 fa1 a1 10n
lfa2 fa2 a2 10n
lfa3 fa3 a3 10n
lfa4 fa4 a4 10n
lfb1 fb1 b1 10n
lfb2 fb2 b2 10n
lfb3 fb3 b3 10n
lfb4 fb4 b4 10n

* 10 GHz drive, its envelope stepped by the setup
bdrive drive 0 v = v(envelope)*sin(2*pi*10e9*time)

* 25 ohm terminations, the one at the driven node returning to the drive
bsa1 sa1 0 v = {wa1}*v(drive)
bsa2 sa2 0 v = {wa2}*v(drive)
bsa3 sa3 0 v = {wa3}*v(drive)
bsa4 sa4 0 v = {wa4}*v(drive)
bsb1 sb1 0 v = {wb1}*v(drive)
bsb2 sb2 0 v = {wb2}*v(drive)
bsb3 sb3 0 v = {wb3}*v(drive)
bsb4 sb4 0 v = {wb4}*v(drive)
rta1 sa1 ta1 25
rta2 sa2 ta2 25
rta3 sa3 ta3 25
rta4 sa4 ta4 25
rtb1 sb1 tb1 25
rtb2 sb2 tb2 25
rtb3 sb3 tb3 25
rtb4 sb4 tb4 25
cta1 ta1 a1 10n
cta2 ta2 a2 10n
cta3 ta3 a3 10n
cta4 ta4 a4 10n
ctb1 tb1 b1 10n
ctb2 tb2 b2 10n
ctb3 tb3 b3 10n
ctb4 tb4 b4 10n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(a2) v(b2) v(ta2) v(tb2) v(sa2) v(sb2)
tran 1p 10n 0 1p
wrdata cell_tran.txt v(a2) v(b2) v(ta2) v(tb2) v(sa2) v(sb2)
.endc
.end
