# slicer_core layout

# device sizes: type, width of a finger (um), fingers, and a gate length (um) where it is not the minimum
# A trim unit's entry gives one unit's fingers, and the arrays below repeat it by the bit weights.
array set size {
    tailp       {pmos 2.0 36}
    tailn       {nmos 2.0 24}
    pairp       {pmos 2.0 6}
    pairn       {nmos 1.5 4}
    tgpn        {nmos 2.0 1}
    tgpp        {pmos 2.0 1}
    tgnn        {nmos 2.0 1}
    tgnp        {pmos 2.0 1}
    pullp       {pmos 0.5 1}
    pulln       {nmos 0.5 1}
    clamp       {pmos 0.3 1}
    punit       {pmos 0.57 2}
    phalf       {pmos 0.57 1}
    pcascode    {pmos 1.2 2}
    pcascodeh   {pmos 1.2 1}
    nunit       {nmos 0.65 2}
    nhalf       {nmos 0.65 1}
    ncascode    {nmos 0.18 2 0.2}
    ncascodeh   {nmos 0.18 1 0.2}
    pswitch3    {pmos 1.2 1}
    pswitch2    {pmos 0.6 1}
    pswitch1    {pmos 0.2 1}
    pswitch0    {pmos 0.15 1}
    pswitchh    {pmos 0.15 1}
    nswitch3    {nmos 0.6 1}
    nswitch2    {nmos 0.3 1}
    nswitch1    {nmos 0.2 1}
    nswitch0    {nmos 0.15 1 0.25}
    nswitchh    {nmos 0.15 1 0.4}
    dpull       {pmos 0.3 1}
    gatep       {pmos 0.3 1}
    gaten       {nmos 0.3 1}
    slowp       {pmos 0.3 1 4.0}
    slown       {nmos 0.3 1 4.0}
}
set length 0.13
set weights {3 8 2 4 1 2 0 1}

# check widths against the generator's grid
# The generator centres a device, so it draws widths on a 10 nm grid only.
foreach key [array names size] {
    set width [lindex $size($key) 1]
    if {abs($width * 100 - round($width * 100)) > 1e-6} {
        error "slicer_core: $key is $width um wide, off the generator's 10 nm grid"
    }
}

set out_dir [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir

# routing grid: Metal3 tracks and Metal4 trunks
set pitch 0.41
set via_end 0.145
set row_left 1.6
set tie_x 0.6

# Each entry of a row is {size name gate {nets of the stripes, left to right}}, {space width}, or {share}.
# A stripe net written *NAME is joined on Metal1 to the stripe written ~NAME, and neither gets a stub.
# Stripes written =NAME are joined by a Metal1 comb below the devices, which has one stub at its right end.
# Those written %NAME are joined the same way below their own device, with the stub just right of the last
# of them. A comb keeps the sources' stubs away from the drain stubs beside them.
# After {share} the next device starts on the last stripe of the one before, so the two share that
# diffusion strip.

proc alternate {first second fingers} {
    set nets {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend nets [expr {$k % 2 ? $second : $first}]
    }
    return $nets
}

proc fingers {key} { lindex $::size($key) 2 }

# unit arrays, interleaved about the weight-1 unit
# In the stripe list s is the common source, a digit a bit's drain and h the half unit's drain. The
# fingers on both sides of a drain stripe make one unit, and the half unit, one finger of a unit, takes
# the end stripe.
set sinking {h s 3 s 2 s 3 s 1 s 3 s 2 s 3 s 0 s 3 s 2 s 3 s 1 s 3 s 2 s 3 s}
proc check_half {unit half} {
    if {[lreplace $::size($half) 2 2] ne [lreplace $::size($unit) 2 2] || [fingers $half] != 1} {
        error "slicer_core: the arrays draw $half as one finger of $unit"
    }
}
proc unit_array {unit half stripes name gate source drain} {
    check_half $unit $half
    set nets [lmap stripe $stripes { expr {$stripe eq "s" ? $source : "$drain$stripe"} }]
    set ::size(${unit}_array) [lreplace $::size($unit) 2 2 [expr {[llength $stripes] - 1}]]
    list ${unit}_array $name $gate $nets
}

# The sourcing tail copies have each bit's own source, so neighbouring units of one bit share a device,
# their drains on every other stripe, and each device has a diffusion of its own. The units pair up about
# the weight-1 unit.
set sourcing {3 3 2 2 3 3 1 0 1 3 3 2 2 3 3 h}
proc unit_devices {unit half units name gate source drain} {
    check_half $unit $half
    set runs {}
    foreach bit $units {
        if {[llength $runs] && [lindex $runs end 0] eq $bit && $bit ne "h"} {
            lset runs end 1 [expr {[lindex $runs end 1] + 1}]
        } else {
            lappend runs [list $bit 1]
        }
    }
    set entries {}
    set index 0
    foreach run $runs {
        lassign $run bit count
        if {$bit eq "h"} {
            lappend entries [list $half $name[incr index] $gate [list $drain$bit %$source$bit]]
            continue
        }
        set key $unit
        if {$count > 1} {
            set key ${unit}$count
            set ::size($key) [lreplace $::size($unit) 2 2 [expr {$count * [fingers $unit]}]]
        }
        lappend entries [list $key $name[incr index] $gate [alternate %$source$bit $drain$bit [fingers $key]]]
    }
    return $entries
}
set size(pdummy) [lreplace $size(punit) 2 2 1]
set size(ndummy) [lreplace $size(nunit) 2 2 1]

# steering gates, {name a b c y}
# The sourcing side's NAND3s drive its switch gates and are the slow kind, except on en, their third input,
# which would otherwise carry five long gates. The sinking side's are small and each is followed by a slow
# inverter.
set nands {
    xs3 m3 sign en sp3b    xb3 m3 signb en sn3b    xs2 m2 sign en sp2b    xb2 m2 signb en sn2b
    xs1 m1 sign en sp1b    xb1 m1 signb en sn1b    xs0 m0 sign en sp0b    xb0 m0 signb en sn0b
    xsh calb sign en sphb  xbh calb signb en snhb
}
proc steering_size {gate type} { expr {[string index $gate 1] eq "s" ? "slow$type" : "gate$type"} }
proc inverter_of {gate y} {
    if {[string index $gate 1] ne "b"} { return "" }
    list xi[string index $gate 2] [string range $y 0 end-1]
}

# logic gates, {nmos entries} {pmos entries} a group, with the self-bias switches and pull first
# Each NAND3 is a series stack of three devices joined on Metal1, and each inverter sits after its NAND3.
set logic {}
lappend logic {{tgnn xtgnn en {sbt ng}}} {{tgnp xtgnp enb {sbt ng}}}
lappend logic {{tgpn xtgpn en {sbt pg}}} {{tgpp xtgpp enb {sbt pg}}}
lappend logic {{pulln xpulln enb {ng vss}}} {{pullp xpullp en {pg vdd}}}
lappend logic {{gaten xsignb_n sign {signb vss}}} {{gatep xsignb_p sign {signb vdd}}}
lappend logic {{gaten xcalb_n cal {calb vss}}} {{gatep xcalb_p cal {calb vdd}}}
foreach {gate a b c y} $nands {
    set nmos_key [steering_size $gate n]
    set pmos_key [steering_size $gate p]
    set nmos [list [list $nmos_key ${gate}_na $a [list $y *${gate}_mid1]] \
        [list $nmos_key ${gate}_nb $b [list ~${gate}_mid1 *${gate}_mid2]] \
        [list gaten ${gate}_nc $c [list ~${gate}_mid2 vss]]]
    set pmos [list [list $pmos_key ${gate}_pa $a [list vdd $y]] \
        [list $pmos_key ${gate}_pb $b [list $y vdd]] \
        [list gatep ${gate}_pc $c [list vdd $y]]]
    lassign [inverter_of $gate $y] inverter output
    if {$inverter ne ""} {
        lappend nmos [list slown ${inverter}_n $y [list $output vss]]
        lappend pmos [list slowp ${inverter}_p $y [list $output vdd]]
    }
    lappend logic $nmos $pmos
}

# switches onto so, in groups that share one so strip
# Two switches can share a strip only while neither is wider than the other's contact strip (0.3 um at
# least), because the narrower one's gate contact otherwise comes within 0.07 um of the wider one's
# diffusion (Gat.d).
# The sourcing side's bit 3 and bit 2 switches are too wide to share.
array set switch_groups {p {3 2 {1 0} h} n {3 {2 1} {0 h}}}
proc switch_row {type prefix} {
    set entries {}
    foreach group $::switch_groups($type) {
        lassign $group left right
        set gate [expr {$type eq "p" ? "sp${left}b" : "sn$left"}]
        lappend entries [list ${type}switch$left xs$type$left $gate [list $prefix$left so]]
        if {$right eq ""} continue
        set gate [expr {$type eq "p" ? "sp${right}b" : "sn$right"}]
        lappend entries {share}
        lappend entries [list ${type}switch$right xs$type$right $gate [list so $prefix$right]]
    }
    return $entries
}

# stage nmos row, in the substrate: the sinking tails between dummies, the devices at vref a bit each,
# the switches, then the pair as ABBA and the tail
set row_n {}
lappend row_n [list ndummy xdummy_nl vss {vss vss}]
lappend row_n [unit_array nunit nhalf $sinking xntail ng vss c]
lappend row_n [list ndummy xdummy_nr vss {vss vss}]
foreach {bit weight} $weights {
    set size(ncascode$bit) [lreplace $size(ncascode) 2 2 [expr {$weight * [fingers ncascode]}]]
    lappend row_n [list ncascode$bit xn${bit}_cascode vref [alternate %c$bit e$bit [fingers ncascode$bit]]]
}
lappend row_n [list ncascodeh xnh_cascode vref [alternate %ch eh [fingers ncascodeh]]]
lappend row_n {*}[switch_row n e]
foreach {device gate drain} {xbiasn_a inm sb xsign_a inp so xsign_b inp so xbiasn_b inm sb} {
    lappend row_n [list pairn $device $gate [alternate =ns $drain [fingers pairn]]]
}
lappend row_n [list tailn xtailn ng [alternate ns vss [fingers tailn]]]

# stage pmos row, in nw: the devices at vref a bit each, the sourcing tail copies between dummies, the
# switches, then the pair as ABBA and the tail
# The devices at vref sit on the far side of the tail copies, so the drain nodes that a code joins to so
# run only from the tail copies to the switches. The dummies are tied to nw, which keeps their junctions
# unbiased.
set row_p {}
foreach {bit weight} $weights {
    set size(pcascode$bit) [lreplace $size(pcascode) 2 2 [expr {$weight * [fingers pcascode]}]]
    lappend row_p [list pcascode$bit xp${bit}_cascode vref [alternate vdd u$bit [fingers pcascode$bit]]]
}
lappend row_p [list pcascodeh xph_cascode vref [alternate vdd uh [fingers pcascodeh]]]
lappend row_p [list pdummy xdummy_pl nw {nw nw}]
lappend row_p {*}[unit_devices punit phalf $sourcing xptail pg u d]
lappend row_p [list pdummy xdummy_pr nw {nw nw}]
lappend row_p {*}[switch_row p d]
foreach {device gate drain} {xbiasp_a inm sb xsigp_a inp so xsigp_b inp so xbiasp_b inm sb} {
    lappend row_p [list pairp $device $gate [alternate =ps $drain [fingers pairp]]]
}
lappend row_p [list tailp xtailp pg [alternate ps vdd [fingers tailp]]]

# middle row, in a well at vdd between the stage rows: the sourcing side's sleep pulls and the clamp,
# both placed later
set row_middle {}
foreach bit {3 2 1 0 h} {
    lappend row_middle [list dpull xpd$bit en [list d$bit vdd]]
}

# rows from the bottom, with the net and layers of each row's tie strip
# The logic takes two row pairs, the upper pair mirrored so that both pmos rows share one well at vdd.
set rows {row_ln row_lp row_lp_upper row_ln_upper row_n row_middle row_p}
array set tie_net {row_ln vss row_lp vdd row_lp_upper vdd row_ln_upper vss row_n vss row_p nw row_middle vdd}
array set tie_type {row_ln {psd psc} row_lp {nsd nsc} row_lp_upper {nsd nsc} row_ln_upper {psd psc}
    row_n {psd psc} row_p {nsd nsc} row_middle {nsd nsc}}
array set well {row_ln "" row_lp vdd row_lp_upper vdd row_ln_upper "" row_n "" row_p nw row_middle vdd}

# Tracks and trunks of these nets keep the neighbouring track or slot free, to keep their
# coupling to other nets low. so keeps two, because its load sets the delay. The sourcing drain nodes
# keep two as well, because a positive code joins each of them to so and their tracks run the length of
# the tail copies, and the sinking drain nodes, which a negative code joins to so, keep one.
set guarded {so sb sbt pg ng inp inm ps ns d3 d2 d1 d0 dh e3 e2 e1 e0 eh}
proc guard_of {net} {
    if {$net eq "so" || [string match {d[0-3h]} $net]} { return 2 }
    expr {$net in $::guarded ? 1 : 0}
}

# Other trunks keep six slots (2.5 um) from the trunk of so, because the extraction still gives about
# 20 aF a micron between parallel trunks that far apart.
proc trunk_guard_of {net} { expr {$net eq "so" ? 6 : [guard_of $net]} }

# device geometry, from the generator with guard 0 and the gate contact on top only
# Heights are measured from the centre of the channel. Widths under 0.3 um keep a 0.3 um contact diffusion.
proc gate_length {key} {
    set spec $::size($key)
    expr {[llength $spec] > 3 ? [lindex $spec 3] : $::length}
}
proc finger_pitch {key} {
    set width [lindex $::size($key) 1]
    expr {($width < 0.3 ? 0.57 : 0.51) + [gate_length $key] - $::length}
}
proc contact_half {width} { expr {max($width, 0.3) / 2.0} }

# Under 0.6 um the generator's gate via sits too close to the stripes' vias and metal, so the gate
# gets its own via above the contact instead.
proc own_gate_via {width} { expr {$width < 0.6} }

# Wide stripes carry one via near their lower end, which keeps the Metal2 of neighbouring stripes short.
# The coverage must stay the string "+10": expr turns it into 10, which centres the via.
proc stripe_vias {width} {
    if {$width >= 1.0} { return "+10" }
    return 100
}
proc stripe_via_y {width} { expr {$width >= 1.0 ? 0.38 - $width / 2.0 : 0.0} }

# The pair's contacts cover half of each stripe, which shortens the Metal1 stripes that run beside so and
# sb and so cuts their coupling to ps and ns. A bridge of Metal1 joins the short stripe to its via.
proc contact_coverage {key} { expr {$key in {pairp pairn} ? 50 : 100} }

# The pair's sources reach their comb through Metal1 bridges and carry no via, and its drains have one via
# at the middle of the stripe, so no stub of ps or ns runs beside a stub of so or sb.
proc combed {key} { expr {$key in {pairp pairn}} }

# upper edge of a comb, below the contacts and below the extra Metal1 of narrow stripes
proc comb_top {key} {
    set width [lindex $::size($key) 1]
    expr {-max($width * [contact_coverage $key] / 200.0, 0.3) - 0.25}
}

proc gate_via_y {width} {
    expr {[contact_half $width] + ([own_gate_via $width] ? 0.40 : 0.22)}
}

proc device_top {width} { expr {[contact_half $width] + 0.37} }

proc half_extent {key} {
    lassign $::size($key) type width count
    expr {$count * [finger_pitch $key] / 2.0 + 0.325}
}

# gate nearest the middle, where the gate bar has a via
proc gate_x {key centre} {
    lassign $::size($key) type width count
    expr {$centre + ($count % 2 ? 0.0 : [finger_pitch $key] / 2.0)}
}

# split the logic into two row pairs of about equal width
proc entries_width {entries} {
    set width 0.0
    foreach entry $entries { set width [expr {$width + 2 * [half_extent [lindex $entry 0]]}] }
    return $width
}
set widths {}
foreach {nmos pmos} $logic {
    lappend widths [expr {max([entries_width $nmos], [entries_width $pmos])}]
}
set total [tcl::mathop::+ {*}$widths]
set best_cut 0
set best_width $total
set lower 0.0
for {set cut 1} {$cut < [llength $widths]} {incr cut} {
    set lower [expr {$lower + [lindex $widths [expr {$cut - 1}]]}]
    set wider [expr {max($lower, $total - $lower)}]
    if {$wider < $best_width} {
        set best_cut $cut
        set best_width $wider
    }
}
foreach row {row_ln row_lp row_ln_upper row_lp_upper} { set $row {} }
set index 0
foreach {nmos pmos} $logic {
    set pair [expr {$index < $best_cut ? "" : "_upper"}]
    lappend row_ln$pair {*}$nmos
    lappend row_lp$pair {*}$pmos
    incr index
}

# place devices along each row and collect connection points {channel net x}
set points {}
array set placed {}
array set row_width {}
array set link {}
array set sharing {}

# centres of a row's devices, {name centre} from the start, and the row's end
proc row_centres {row start} {
    set x $start
    set shared 0
    set centres {}
    foreach entry [set ::$row] {
        lassign $entry key name
        if {$key eq "space"} {
            set x [expr {$x + $name}]
            continue
        }
        if {$key eq "share"} {
            set shared 1
            continue
        }
        lassign $::size($key) type width count
        set half [half_extent $key]
        if {$shared} {
            set centre [expr {$last_stripe + $count * [finger_pitch $key] / 2.0}]
            set ::sharing($name) 1
            set ::sharing($last_name) 1
        } else {
            set centre [expr {$x + $half}]
        }
        set shared 0
        set last_stripe [expr {$centre + $count * [finger_pitch $key] / 2.0}]
        set last_name $name
        lappend centres $name $centre
        set x [expr {$centre + $half}]
    }
    list $centres $x
}

proc place_row {row start} {
    lassign [row_centres $row $start] centres end
    array set centre_of $centres
    foreach entry [set ::$row] {
        lassign $entry key name gate nets
        if {$key in {space share}} continue
        lassign $::size($key) type width count
        set centre $centre_of($name)
        set ::placed($name) [list $row $key $centre $gate $nets]
        lappend ::points [list $row.gate $gate [gate_x $key $centre]]
        set step [finger_pitch $key]
        for {set k 0} {$k <= $count} {incr k} {
            set net [lindex $nets $k]
            set stripe [expr {$centre + ($k - $count / 2.0) * $step}]
            switch -- [string index $net 0] {
                * { set ::link([string range $net 1 end],from) [list $row $stripe] }
                ~ { set ::link([string range $net 1 end],to) $stripe }
                = {
                    lappend ::comb($row,[string range $net 1 end]) $stripe
                    set ::comb_size($row,[string range $net 1 end]) $key
                }
                % {
                    lappend ::unit_comb($name) $stripe
                    set ::unit_comb_net($name) [list $row [string range $net 1 end]]
                }
                default { lappend ::points [list $row.source $net $stripe] }
            }
        }
    }
    set ::row_width($row) [expr {$end + 0.6}]
    lappend ::points [list $row.source $::tie_net($row) $::tie_x]
}

# centre of a device from the start of its row
proc offset_in_row {row name} {
    array set centre_of [lindex [row_centres $row 0.0] 0]
    if {![info exists centre_of($name)]} { error "slicer_core: no device $name in $row" }
    return $centre_of($name)
}

# the nmos pair sits under the pmos pair, so that so and sb run straight between them
set pair_p [expr {([offset_in_row row_p xbiasp_a] + [offset_in_row row_p xbiasp_b]) / 2.0}]
set pair_n [expr {([offset_in_row row_n xbiasn_a] + [offset_in_row row_n xbiasn_b]) / 2.0}]
set start_n [expr {$row_left + max($pair_p - $pair_n, 0.0)}]
set start_p [expr {$row_left + max($pair_n - $pair_p, 0.0)}]

# The sleep pulls sit under the sourcing switches, which keeps the drain nodes' tracks short, because a
# positive code joins each drain node's wiring to so.
set pulls [expr {[llength $row_middle] * 2 * [half_extent dpull]}]
set switches_p [expr {$start_p + [offset_in_row row_p xsp3] - [half_extent pswitch3]}]
set pulls_left [expr {max($switches_p, $row_left)}]
set row_middle [linsert $row_middle 0 [list space [expr {$pulls_left - $row_left}]]]

# The clamp sits under the pmos signal devices, on the trunk of so, which then reaches no further
# than the stage rows.
set signal_p [expr {$start_p + ([offset_in_row row_p xsigp_a] + [offset_in_row row_p xsigp_b]) / 2.0}]
lappend row_middle [list space [expr {max($signal_p - $pulls_left - $pulls - [half_extent clamp], 0.0)}]]
lappend row_middle [list clamp xclamp en {vdd so}]

place_row row_n $start_n
place_row row_p $start_p
foreach row {row_ln row_lp row_ln_upper row_lp_upper row_middle} {
    place_row $row $row_left
}
foreach key [array names comb] {
    lassign [split $key ,] row net
    lappend points [list $row.source $net [tcl::mathfunc::max {*}$comb($key)]]
}
proc unit_stub_x {name} { expr {[tcl::mathfunc::max {*}$::unit_comb($name)] + 0.15} }
foreach name [array names unit_comb] {
    lassign $unit_comb_net($name) row net
    lappend points [list $row.source $net [unit_stub_x $name]]
}

# channels from the bottom
set channels {}
foreach row $rows { lappend channels $row.source $row.gate }
proc channel_index {channel} { lsearch $::channels $channel }

# trunks on Metal4 for nets that reach more than one channel
array set net_channels {}
array set net_xs {}
foreach point $points {
    lassign $point channel net x
    lappend net_channels($net) [channel_index $channel]
    lappend net_xs($net) $x
}
array set trunk_x {}
array set reach {}
foreach point $points {
    lassign $point channel net x
    set key "$net,$channel"
    if {[info exists reach($key)]} {
        lassign $reach($key) low high
        set reach($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set reach($key) [list $x $x]
    }
}

# Each trunk takes the free slot that adds the least track length, guarded nets first.
proc free_slot {slot low high guard} {
    foreach taken $::used {
        lassign $taken other_slot other_low other_high other_guard
        if {$other_low > $high + 1 || $low > $other_high + 1} continue
        set apart [expr {abs($other_slot - $slot)}]
        if {$apart <= max($guard, $other_guard)} {
            return 0
        }
    }
    return 1
}
set used {}
set order {}
foreach guard {2 1 0} {
    lappend order {*}[lsort [lmap net [array names net_channels] {expr {[guard_of $net] == $guard ? $net : [continue]}}]]
}
foreach net $order {
    set indices [lsort -integer -unique $net_channels($net)]
    if {[llength $indices] < 2} continue
    set low [lindex $indices 0]
    set high [lindex $indices end]
    set guard [trunk_guard_of $net]
    set xs [lsort -real $net_xs($net)]
    set median [lindex $xs [expr {[llength $xs] / 2}]]
    set best ""
    for {set slot [expr {max(1, int([lindex $xs 0] / $pitch) - 8)}]} {$slot <= int([lindex $xs end] / $pitch) + 8} {incr slot} {
        if {![free_slot $slot $low $high $guard]} continue
        set x [expr {$slot * $pitch}]
        set cost [expr {abs($x - $median) * 0.001}]
        foreach index $indices {
            lassign $reach($net,[lindex $channels $index]) left right
            set cost [expr {$cost + max(0.0, $left - $x) + max(0.0, $x - $right)}]
        }
        if {$best eq "" || $cost < [lindex $best 1]} {
            set best [list $slot $cost]
        }
    }
    if {$best eq ""} {
        puts stderr "slicer_core: no free trunk slot for $net"
        exit 1
    }
    set slot [lindex $best 0]
    lappend used [list $slot $low $high $guard]
    set trunk_x($net) [expr {$slot * $pitch}]
    foreach index $indices {
        lappend points [list [lindex $channels $index] $net $trunk_x($net)]
    }
}

# tracks on Metal3, packed channel by channel
array set track_of {}
array set track_count {}
array set span {}
foreach point $points {
    lassign $point channel net x
    set key "$channel,$net"
    if {[info exists span($key)]} {
        lassign $span($key) low high
        set span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
}
foreach channel $channels {
    set wanted {}
    foreach key [array names span "$channel,*"] {
        lassign $span($key) low high
        set low [expr {$low - $via_end}]
        set high [expr {$high + $via_end}]
        # a track of at least 0.8 um meets the Metal3 area rule
        if {$high - $low < 0.8} {
            set middle [expr {($low + $high) / 2.0}]
            set low [expr {$middle - 0.4}]
            set high [expr {$middle + 0.4}]
        }
        set span($key) [list $low $high]
        lappend wanted [list [lindex [split $key ,] 1] $low $high]
    }
    set taken {}
    set count 0
    # so takes the track nearest the devices, then the other guarded nets, so their stubs stay short
    set ordered [lsearch -all -inline -index 0 $wanted so]
    foreach guard {2 1 0} {
        set group [lmap item $wanted {expr {[lindex $item 0] ne "so" && [guard_of [lindex $item 0]] == $guard ? $item : [continue]}}]
        lappend ordered {*}[lsort -real -index 1 $group]
    }
    foreach item $ordered {
        lassign $item net low high
        set guard [guard_of $net]
        for {set track 0} {1} {incr track} {
            set free 1
            foreach other $taken {
                lassign $other other_track other_low other_high other_guard
                set apart [expr {abs($other_track - $track)}]
                if {$apart == 0 && $other_low < $high + 0.3 && $low < $other_high + 0.3} {
                    set free 0
                    break
                }
                if {$apart <= max($guard, $other_guard) && $other_low < $high && $low < $other_high} {
                    set free 0
                    break
                }
            }
            if {$free} break
        }
        lappend taken [list $track $low $high $guard]
        set track_of($channel,$net) $track
        set count [expr {max($count, $track + 1)}]
    }
    set track_count($channel) $count
}

# row heights
# A row is, from the bottom: tie strip, source tracks, devices, gate tracks. Source tracks start 0.6 um
# below the channel centre and gate tracks 0.45 um above the highest gate via, so every stub of Metal2
# meets the area rule.
array set centre_y {}
array set tie_y {}
array set source_base {}
array set gate_base {}
array set row_top {}
array set well_bottom {}
array set well_top {}
set top 0.0
set previous ""
foreach row $rows {
    set active 0.0
    set gate_via 0.0
    set highest 0.0
    foreach entry [set $row] {
        if {[lindex $entry 0] in {space share}} continue
        set width [lindex $::size([lindex $entry 0]) 1]
        set active [expr {max($active, [contact_half $width])}]
        set gate_via [expr {max($gate_via, [gate_via_y $width])}]
        set highest [expr {max($highest, [device_top $width])}]
    }
    set source_tracks [expr {max($track_count($row.source), 1)}]
    set gate_tracks [expr {max($track_count($row.gate), 1)}]
    set lowest_track [expr {0.6 + $pitch * ($source_tracks - 1)}]
    set tie_depth [expr {max($active + 0.6, $lowest_track + 0.45)}]

    # wells on different nets need 1.8 um of substrate between them
    set gap 0.5
    if {$well($row) ne ""} { set gap [expr {$gap + 0.3}] }
    if {$previous ne "" && $well($previous) ne "" && $well($previous) ne $well($row)} {
        set gap [expr {$gap + 1.8}]
    }
    set centre [expr {$top + $gap + 0.15 + $tie_depth}]
    set centre_y($row) $centre
    set tie_y($row) [expr {$centre - $tie_depth}]
    set source_base($row) [expr {$centre - 0.6}]
    set gate_base($row) [expr {$centre + $gate_via + 0.45}]
    set top [expr {max($gate_base($row) + $pitch * ($gate_tracks - 1) + $via_end, $centre + $highest)}]
    set row_top($row) $top
    set well_bottom($row) [expr {$tie_y($row) - 0.45}]
    set well_top($row) [expr {$centre + $highest + 0.1}]
    set previous $row
}

proc track_y {channel net} {
    lassign [split $channel .] row side
    set track $::track_of($channel,$net)
    if {$side eq "source"} {
        return [expr {$::source_base($row) - $::pitch * $track}]
    }
    return [expr {$::gate_base($row) + $::pitch * $track}]
}

proc paint_box {layer x1 y1 x2 y2} {
    box [format %.3f [expr {min($x1, $x2)}]] [format %.3f [expr {min($y1, $y2)}]] \
        [format %.3f [expr {max($x1, $x2)}]] [format %.3f [expr {max($y1, $y2)}]]
    paint $layer
}

proc shift {forward backward distance} {
    if {$distance >= 0} {
        move $forward [format %.3f $distance]
    } else {
        move $backward [format %.3f [expr {-$distance}]]
    }
}

proc via {layer x y} {
    paint_box $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# draw
load slicer_core -silent
snap internal
select top cell
erase *

# devices, each by its bounding box: centred on its slot, with its gate contact's top where the row wants it
foreach name [lsort [array names placed]] {
    lassign $placed($name) row key centre gate nets
    lassign $::size($key) type width count
    set gate_vias [expr {[own_gate_via $width] ? 0 : 100}]
    box 0 0 0 0
    set options [list viasrc [stripe_vias $width] viadrn [stripe_vias $width] doports 0]
    if {[combed $key]} {
        set options [list viasrc 10 viadrn 0 doports 0]
    }
    # The generator's drain vias are those of the even stripes.
    if {[info exists unit_comb($name)]} {
        set options [list viasrc [stripe_vias $width] viadrn 0 doports 0]
        if {[string index [lindex $nets 0] 0] ne "%"} {
            set options [list viasrc 0 viadrn [stripe_vias $width] doports 0]
        }
    }
    if {[contact_coverage $key] < 100} {
        lappend options diffcov [contact_coverage $key]
    }

    # Under 0.16 um wide and with a gate long enough to hold its contact, the generator puts that contact
    # 0.15 um from the stripes' Metal1 (M1.b), so it is moved out by 0.06 um.
    set aligned [info exists sharing($name)]
    if {$width < 0.16 && [gate_length $key] >= 0.3} {
        lappend options gate_to_polycont 0.28
        set aligned 1
    }

    # The generator's gate bar of a one-finger device reaches the next gate when a strip is shared.
    set joined [expr {[info exists sharing($name)] ? 0 : 1}]
    magic::gencell sg13g2::sg13_lv_$type $name w $width l [gate_length $key] nf $count m 1 guard 0 \
        conn_gates $joined topc 1 botc 0 viagate $gate_vias {*}$options
    select cell $name
    lassign [box values] left bottom right top
    set rise [expr {$centre_y($row) + [device_top $width] - $top}]

    # Devices that share a strip or have a moved gate contact are aligned on their channels instead,
    # because the generator draws the gate contact of a long gate lower.
    if {$aligned} {
        set probe [expr {($left + $right) / 2.0 + [gate_x $key 0.0]}]
        box [format %.3f [expr {$probe - 0.01}]] $bottom [format %.3f [expr {$probe + 0.01}]] $top
        select area [string index $type 0]fet
        lassign [select bbox] channel_left channel_bottom channel_right channel_top
        set rise [expr {$centre_y($row) - ($channel_bottom + $channel_top) / 2.0}]
        select clear
        select cell $name
    }
    shift e w [expr {$centre - ($left + $right) / 2.0}]
    shift n s $rise
    select clear
}

# stubs on Metal2 from each stripe down and from each gate up to its track
foreach name [lsort [array names placed]] {
    lassign $placed($name) row key centre gate nets
    lassign $::size($key) type width count
    set y0 $centre_y($row)
    set x [gate_x $key $centre]
    set via_y [expr {$y0 + [gate_via_y $width]}]
    if {[own_gate_via $width]} {
        set pad [expr {$y0 + [contact_half $width] + 0.14}]
        paint_box m1 [expr {$x - 0.15}] $pad [expr {$x + 0.15}] [expr {$via_y + 0.15}]
        via via1 $x $via_y
    }
    set track [track_y $row.gate $gate]
    paint_box m2 [expr {$x - 0.1}] [expr {$via_y - $via_end}] [expr {$x + 0.1}] [expr {$track + $via_end}]
    via via2 $x $track

    set step [finger_pitch $key]
    for {set k 0} {$k <= $count} {incr k} {
        set net [lindex $nets $k]
        set stripe [expr {$centre + ($k - $count / 2.0) * $step}]
        # narrow stripes get more Metal1 below them for the area rule
        if {$width < 0.5} {
            paint_box m1 [expr {$stripe - 0.15}] [expr {$y0 - 0.26}] [expr {$stripe + 0.15}] $y0
        }
        if {[string index $net 0] eq "%"} {
            paint_box m1 [expr {$stripe - 0.13}] [expr {$y0 - 0.2}] [expr {$stripe + 0.13}] [expr {$y0 + [comb_top $key] - 0.3}]
            continue
        }
        if {[combed $key]} {
            if {[string index $net 0] eq "="} {
                paint_box m1 [expr {$stripe - 0.13}] [expr {$y0 - 0.3}] [expr {$stripe + 0.13}] [expr {$y0 + [comb_top $key] - 0.3}]
                continue
            }
            set track [track_y $row.source $net]
            paint_box m2 [expr {$stripe - 0.1}] [expr {min($track - $via_end, $y0 - 0.74)}] [expr {$stripe + 0.1}] $y0
            via via2 $stripe $track
            continue
        }
        set pad [expr {$y0 + [stripe_via_y $width]}]
        if {[contact_coverage $key] < 100} {
            paint_box m1 [expr {$stripe - 0.13}] [expr {$pad - 0.195}] [expr {$stripe + 0.13}] [expr {$y0 - 0.3}]
        }
        # linked stripes keep only their pads, lengthened for the area rule
        if {[string index $net 0] in {* ~}} {
            paint_box m2 [expr {$stripe - 0.1}] [expr {$pad - 0.6}] [expr {$stripe + 0.1}] $pad
            continue
        }
        set track [track_y $row.source $net]
        set upper [expr {max($pad, $track + $via_end)}]
        set lower [expr {min($track - $via_end, $upper - 0.74)}]
        paint_box m2 [expr {$stripe - 0.1}] $lower [expr {$stripe + 0.1}] $upper
        via via2 $stripe $track
    }
}

# Metal1 links of series pairs
foreach net [array names link *,from] {
    set name [lindex [split $net ,] 0]
    lassign $link($name,from) row from
    set y0 $centre_y($row)
    paint_box m1 $from [expr {$y0 - 0.105}] $link($name,to) [expr {$y0 + 0.105}]
}

# Metal1 combs, each with its stub to the track
proc draw_comb {row key net stripes x} {
    set top [expr {$::centre_y($row) + [comb_top $key]}]
    paint_box m1 [expr {[tcl::mathfunc::min {*}$stripes] - 0.13}] [expr {$top - 0.3}] [expr {$x + 0.15}] $top
    set y [expr {$top - 0.15}]
    via via1 $x $y
    set track [track_y $row.source $net]
    set upper [expr {max($y, $track) + $::via_end}]
    set lower [expr {min(min($y, $track) - $::via_end, $upper - 0.74)}]
    paint_box m2 [expr {$x - 0.1}] $lower [expr {$x + 0.1}] $upper
    via via2 $x $track
}
foreach name [array names comb] {
    lassign [split $name ,] row net
    draw_comb $row $comb_size($name) $net $comb($name) [tcl::mathfunc::max {*}$comb($name)]
}
foreach name [array names unit_comb] {
    lassign $unit_comb_net($name) row net
    draw_comb $row [lindex $placed($name) 1] $net $unit_comb($name) [unit_stub_x $name]
}

# tracks on Metal3
foreach key [array names span] {
    lassign [split $key ,] channel net
    lassign $span($key) low high
    set y [track_y $channel $net]
    paint_box m3 $low [expr {$y - 0.1}] $high [expr {$y + 0.1}]
}

# trunks on Metal4
foreach net [array names trunk_x] {
    set x $trunk_x($net)
    set ys {}
    foreach channel $channels {
        if {[info exists track_of($channel,$net)]} {
            set y [track_y $channel $net]
            lappend ys $y
            via via3 $x $y
        }
    }
    set ys [lsort -real $ys]
    paint_box m4 [expr {$x - 0.1}] [expr {[lindex $ys 0] - $via_end}] [expr {$x + 0.1}] [expr {[lindex $ys end] + $via_end}]
}

# tie strips, each joined to its track at the left end
foreach row $rows {
    lassign $tie_type($row) diffusion contact
    set y $tie_y($row)
    set right [expr {$row_width($row) - 0.3}]
    paint_box $diffusion 0.3 [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    paint_box m1 0.35 [expr {$y - 0.13}] [expr {$right - 0.05}] [expr {$y + 0.13}]
    paint_box $contact 0.4 [expr {$y - 0.08}] [expr {$right - 0.1}] [expr {$y + 0.08}]
    via via1 $tie_x $y
    set track [track_y $row.source $tie_net($row)]
    paint_box m2 [expr {$tie_x - 0.1}] [expr {$y - $via_end}] [expr {$tie_x + 0.1}] [expr {$track + $via_end}]
    via via2 $tie_x $track
}

# wells: nw holds the stage pmos row, and the logic pmos and middle rows have their own at vdd
proc well_box {first last} {
    set width 0.0
    foreach row [lrange $::rows [lsearch $::rows $first] [lsearch $::rows $last]] {
        set width [expr {max($width, $::row_width($row))}]
    }
    paint_box nwell 0.0 $::well_bottom($first) $width $::well_top($last)
}
well_box row_lp row_lp_upper
well_box row_p row_p
well_box row_middle row_middle

# port labels on the Metal3 tracks, in the order of the schematic
set order 0
foreach port {inp inm sb sbt so pg ng nw en enb vref sign m3 m2 m1 m0 cal vdd vss} {
    set found ""
    foreach channel $channels {
        if {[info exists track_of($channel,$port)]} {
            set found $channel
            break
        }
    }
    if {$found eq ""} {
        puts stderr "slicer_core: port $port has no track"
        exit 1
    }
    lassign $span($found,$port) low high
    set y [track_y $found $port]
    box [format %.3f $low] [format %.3f [expr {$y - 0.1}]] [format %.3f [expr {$low + 0.2}]] [format %.3f [expr {$y + 0.1}]]
    label $port FreeSans 0.1 0 0 0 c m3
    port make [incr order]
}

# write
select top cell
puts "slicer_core: [llength [array names placed]] devices, [llength [array names trunk_x]] trunks"
puts "slicer_core: bounding box [box values]"
gds write $out_dir/slicer_core.gds
quit -noprompt
