* ==============================================================================
* zpeak.inc  closed-loop impedance at a node, its peaking
* ==============================================================================

* The including deck sets the variables zloop (a tag) and znode (the node),
* the vectors zfstart and zfstop, and drives the node from a current source
*   iz_TAG  0  NODE  dc 0 ac 0
* The impedance is read at every point of the sweep. Its peaking is the
* largest magnitude over the magnitude at zfstart, and its least real part
* shows whether the node looks like a negative resistance anywhere.

.control

alter @iz_{$zloop}[acmag] = 1
ac dec 50 $&zfstart $&zfstop
alter @iz_{$zloop}[acmag] = 0

let z_node   = v($znode)
let z_mag    = mag(z_node)
let z_low    = z_mag[0]
let z_peak   = vecmax(z_mag)
let z_at     = vecmax((z_mag ge z_peak)*real(frequency))
let z_db     = 20*log10(z_peak/z_low)
let z_re_min = vecmin(real(z_node))

echo "z_{$zloop}_low_ohm = $&z_low"
echo "zpeak_{$zloop}_db = $&z_db"
echo "zpeak_{$zloop}_hz = $&z_at"
echo "zre_{$zloop}_min_ohm = $&z_re_min"

.endc
