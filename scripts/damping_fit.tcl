# Relaxed vector fitting of a sampled closed-loop transfer, and the damping of its least-damped pair.
# Poles are in rad/s and frequencies in Hz.

proc fit_samples {frequencies reals imaginaries least} {
    set count [llength $frequencies]
    if {[llength $reals] != $count || [llength $imaginaries] != $count} {
        error "the frequency, real and imaginary lists differ in length"
    }
    foreach list [list $frequencies $reals $imaginaries] {
        foreach value $list {
            if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
                error "'$value' is not a finite number"
            }
        }
    }
    if {$count < $least} {
        error "$count points are too few, the fit needs at least $least"
    }
    set previous 0
    foreach frequency $frequencies {
        if {$frequency <= $previous} {
            error "the frequencies do not rise"
        }
        set previous $frequency
    }
    foreach re $reals im $imaginaries {
        if {$re == 0 && $im == 0} {
            error "the transfer is zero at a sample, so it cannot be weighted"
        }
    }
}

# Householder reflector {v} with I - v v^T taking x onto a multiple of the first axis,
# empty when x is already there
proc reflector {x} {
    set tail 0.0
    foreach value [lrange $x 1 end] {
        set tail [expr {$tail + $value * $value}]
    }
    if {$tail == 0} {
        return {}
    }
    set head [lindex $x 0]
    set norm [expr {sqrt($head * $head + $tail)}]
    set alpha [expr {$head > 0 ? -$norm : $norm}]
    set scale [expr {1.0 / sqrt($norm * ($norm + abs($head)))}]
    set v [list [expr {($head - $alpha) * $scale}]]
    foreach value [lrange $x 1 end] {
        lappend v [expr {$value * $scale}]
    }
    return $v
}

# Least squares by Householder QR on columns scaled to unit length. A ridge of 1e-12 is stacked under
# the columns because a fit of higher order than the data has poles that cancel, which leaves the
# system rank deficient, and the smallest solution keeps those poles from running off to infinity.
# A ridge of 1e-9 already spoils the fit of a loop that falls 100 dB a decade.
proc least_squares {columns rhs} {
    set count [llength $columns]
    set tails {}
    set scales {}
    set index 0
    foreach column $columns {
        set sum 0.0
        foreach value $column {
            set sum [expr {$sum + $value * $value}]
        }
        set norm [expr {$sum > 0 ? sqrt($sum) : 1.0}]
        set tail [lmap value $column {expr {$value / $norm}}]
        set ridge [lrepeat $count 0.0]
        lset ridge $index 1e-12
        lappend tails [concat $tail $ridge]
        lappend scales $norm
        incr index
    }
    lappend tails [concat $rhs [lrepeat $count 0.0]]

    # R row by row, with the right-hand side carried as the last column
    set rows {}
    while {[llength $tails] > 1} {
        set column [lindex $tails 0]
        set tails [lrange $tails 1 end]
        set sum 0.0
        foreach value $column {
            set sum [expr {$sum + $value * $value}]
        }
        set norm [expr {sqrt($sum)}]
        set head [lindex $column 0]
        set alpha [expr {$head > 0 ? -$norm : $norm}]
        lset column 0 [expr {$head - $alpha}]
        set factor [expr {1.0 / ($norm * ($norm + abs($head)))}]
        set row [list $alpha]
        set next {}
        foreach tail $tails {
            set dot 0.0
            foreach a $column b $tail {
                set dot [expr {$dot + $a * $b}]
            }
            set dot [expr {$dot * $factor}]
            set updated [lmap a $column b $tail {expr {$b - $dot * $a}}]
            lappend row [lindex $updated 0]
            lappend next [lrange $updated 1 end]
        }
        lappend rows $row
        set tails $next
    }

    # back substitution
    set solution {}
    foreach row [lreverse $rows] {
        set sum [lindex $row end]
        foreach r [lrange $row 1 end-1] x $solution {
            set sum [expr {$sum - $r * $x}]
        }
        set solution [linsert $solution 0 [expr {$sum / [lindex $row 0]}]]
    }
    return [lmap x $solution scale $scales {expr {$x / $scale}}]
}

# apply I - v v^T from the left to rows first.. and columns from..to of h
proc reflect_rows {name v first from to} {
    upvar 1 $name h
    set size [llength $v]
    for {set j $from} {$j <= $to} {incr j} {
        set dot 0.0
        for {set i 0} {$i < $size} {incr i} {
            set dot [expr {$dot + [lindex $v $i] * [lindex $h [expr {$first + $i}] $j]}]
        }
        for {set i 0} {$i < $size} {incr i} {
            set row [expr {$first + $i}]
            lset h $row $j [expr {[lindex $h $row $j] - $dot * [lindex $v $i]}]
        }
    }
}

# apply I - v v^T from the right to columns first.. and rows from..to of h
proc reflect_columns {name v first from to} {
    upvar 1 $name h
    set size [llength $v]
    for {set i $from} {$i <= $to} {incr i} {
        set dot 0.0
        for {set j 0} {$j < $size} {incr j} {
            set dot [expr {$dot + [lindex $h $i [expr {$first + $j}]] * [lindex $v $j]}]
        }
        for {set j 0} {$j < $size} {incr j} {
            set column [expr {$first + $j}]
            lset h $i $column [expr {[lindex $h $i $column] - $dot * [lindex $v $j]}]
        }
    }
}

proc block_eigenvalues {a b c d} {
    set half [expr {0.5 * ($a + $d)}]
    set discriminant [expr {0.25 * ($a - $d) * ($a - $d) + $b * $c}]
    if {$discriminant >= 0} {
        set root [expr {sqrt($discriminant)}]
        # the larger root first, and the smaller from the determinant to avoid cancellation
        set big [expr {$half >= 0 ? $half + $root : $half - $root}]
        set small [expr {$big == 0 ? 0.0 : ($a * $d - $b * $c) / $big}]
        return [list [list $big 0.0] [list $small 0.0]]
    }
    set root [expr {sqrt(-$discriminant)}]
    return [list [list $half $root] [list $half [expr {-$root}]]]
}

# eigenvalues {re im} of a real square matrix given as a list of rows: Hessenberg form,
# then Francis double-shift QR steps on the window that has not split off yet
proc real_eigenvalues {matrix} {
    set h $matrix
    set n [llength $h]

    # Hessenberg form
    for {set k 0} {$k < $n - 2} {incr k} {
        set x {}
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            lappend x [lindex $h $i $k]
        }
        set v [reflector $x]
        if {![llength $v]} continue
        reflect_rows h $v [expr {$k + 1}] $k [expr {$n - 1}]
        reflect_columns h $v [expr {$k + 1}] 0 [expr {$n - 1}]
        for {set i [expr {$k + 2}]} {$i < $n} {incr i} {
            lset h $i $k 0.0
        }
    }
    set norm 0.0
    foreach row $h {
        foreach value $row {
            set norm [expr {$norm + abs($value)}]
        }
    }

    set eigenvalues {}
    set hi [expr {$n - 1}]
    set stalled 0
    set steps 0
    while {$hi >= 0} {
        # split at a negligible subdiagonal
        set lo $hi
        while {$lo > 0} {
            set below [expr {$lo - 1}]
            set scale [expr {abs([lindex $h $below $below]) + abs([lindex $h $lo $lo])}]
            if {$scale == 0} {
                set scale $norm
            }
            if {abs([lindex $h $lo $below]) <= 1e-15 * $scale} {
                lset h $lo $below 0.0
                break
            }
            incr lo -1
        }
        if {$lo == $hi} {
            lappend eigenvalues [list [lindex $h $hi $hi] 0.0]
            incr hi -1
            set stalled 0
            continue
        }
        set m [expr {$hi - 1}]
        if {$lo == $m} {
            lappend eigenvalues {*}[block_eigenvalues [lindex $h $m $m] [lindex $h $m $hi] \
                [lindex $h $hi $m] [lindex $h $hi $hi]]
            incr hi -2
            set stalled 0
            continue
        }
        incr stalled
        if {[incr steps] > 30 * $n} {
            error "the eigenvalues did not converge"
        }

        # shifts from the trailing 2 by 2 block, or an ad hoc pair when a window stalls
        if {$stalled % 10 == 0} {
            set s [expr {abs([lindex $h $hi $m]) + abs([lindex $h $m [expr {$m - 1}]])}]
            set corner [expr {0.75 * $s + [lindex $h $hi $hi]}]
            set trace [expr {2 * $corner}]
            set determinant [expr {$corner * $corner + 0.4375 * $s * $s}]
        } else {
            set trace [expr {[lindex $h $m $m] + [lindex $h $hi $hi]}]
            set determinant [expr {[lindex $h $m $m] * [lindex $h $hi $hi] - [lindex $h $m $hi] * [lindex $h $hi $m]}]
        }

        # chase the bulge down the window
        set h00 [lindex $h $lo $lo]
        set h10 [lindex $h [expr {$lo + 1}] $lo]
        set x [expr {$h00 * $h00 + [lindex $h $lo [expr {$lo + 1}]] * $h10 - $trace * $h00 + $determinant}]
        set y [expr {$h10 * ($h00 + [lindex $h [expr {$lo + 1}] [expr {$lo + 1}]] - $trace)}]
        set z [expr {$h10 * [lindex $h [expr {$lo + 2}] [expr {$lo + 1}]]}]
        for {set k $lo} {$k <= $hi - 2} {incr k} {
            set v [reflector [list $x $y $z]]
            if {[llength $v]} {
                reflect_rows h $v $k [expr {max($lo, $k - 1)}] $hi
                reflect_columns h $v $k $lo [expr {min($k + 3, $hi)}]
                if {$k > $lo} {
                    lset h [expr {$k + 1}] [expr {$k - 1}] 0.0
                    lset h [expr {$k + 2}] [expr {$k - 1}] 0.0
                }
            }
            set x [lindex $h [expr {$k + 1}] $k]
            set y [lindex $h [expr {$k + 2}] $k]
            if {$k < $hi - 2} {
                set z [lindex $h [expr {$k + 3}] $k]
            }
        }
        set v [reflector [list $x $y]]
        if {[llength $v]} {
            reflect_rows h $v $m [expr {$hi - 2}] $hi
            reflect_columns h $v $m $lo $hi
            lset h $hi [expr {$hi - 2}] 0.0
        }
    }
    return $eigenvalues
}

# real partial-fraction columns at s = jy: two for each pair ({re im}, im > 0), one for a real pole
proc partial_fractions {y poles} {
    set columns {}
    foreach pole $poles {
        lassign $pole alpha beta
        if {$beta == 0} {
            set denominator [expr {$alpha * $alpha + $y * $y}]
            lappend columns [list [expr {-$alpha / $denominator}] [expr {-$y / $denominator}]]
            continue
        }
        set lower [expr {$y - $beta}]
        set upper [expr {$y + $beta}]
        set first [expr {$alpha * $alpha + $lower * $lower}]
        set second [expr {$alpha * $alpha + $upper * $upper}]
        set u_re [expr {-$alpha / $first}]
        set u_im [expr {-$lower / $first}]
        set v_re [expr {-$alpha / $second}]
        set v_im [expr {-$upper / $second}]
        lappend columns [list [expr {$u_re + $v_re}] [expr {$u_im + $v_im}]]
        lappend columns [list [expr {$v_im - $u_im}] [expr {$u_re - $v_re}]]
    }
    return $columns
}

proc pole_count {poles} {
    set count 0
    foreach pole $poles {
        incr count [expr {[lindex $pole 1] == 0 ? 1 : 2}]
    }
    return $count
}

# partial fractions and the constant at every sample, and their weighted real and imaginary
# parts as least-squares columns
proc sample_bases {ys poles} {
    set bases {}
    foreach y $ys {
        lappend bases [concat [partial_fractions $y $poles] {{1.0 0.0}}]
    }
    return $bases
}

proc weighted_columns {bases weights} {
    set size [llength [lindex $bases 0]]
    for {set n 0} {$n < $size} {incr n} {
        set real_part($n) {}
        set imaginary_part($n) {}
    }
    foreach basis $bases weight $weights {
        set n 0
        foreach value $basis {
            lassign $value phi_re phi_im
            lappend real_part($n) [expr {$weight * $phi_re}]
            lappend imaginary_part($n) [expr {$weight * $phi_im}]
            incr n
        }
    }
    set columns {}
    for {set n 0} {$n < $size} {incr n} {
        lappend columns [concat $real_part($n) $imaginary_part($n)]
    }
    return $columns
}

# one relaxed pole relocation: the zeros of sigma become the new poles
proc relocate_poles {ys reals imaginaries weights poles} {
    set size [pole_count $poles]
    set count [llength $ys]
    for {set n 0} {$n <= $size} {incr n} {
        set sigma_re($n) {}
        set sigma_im($n) {}
        set sums($n) 0.0
    }
    set level 0.0

    # Real rows, then imaginary rows, then the relaxation row. That row asks the real part of sigma
    # to average 1 over the samples, in place of fixing its constant at 1.
    set bases [sample_bases $ys $poles]
    foreach basis $bases re $reals im $imaginaries weight $weights {
        set n 0
        foreach value $basis {
            lassign $value phi_re phi_im
            lappend sigma_re($n) [expr {-$weight * ($re * $phi_re - $im * $phi_im)}]
            lappend sigma_im($n) [expr {-$weight * ($re * $phi_im + $im * $phi_re)}]
            set sums($n) [expr {$sums($n) + $phi_re}]
            incr n
        }
        set level [expr {$level + $weight * $weight * ($re * $re + $im * $im)}]
    }
    set scale [expr {sqrt($level) / $count}]
    set columns {}
    foreach column [weighted_columns $bases $weights] {
        lappend columns [concat $column 0.0]
    }
    for {set n 0} {$n <= $size} {incr n} {
        lappend columns [concat $sigma_re($n) $sigma_im($n) [expr {$scale * $sums($n)}]]
    }
    set rhs [lrepeat [expr {2 * $count}] 0.0]
    lappend rhs [expr {$scale * $count}]
    set solution [least_squares $columns $rhs]
    set sigma [lrange $solution [expr {$size + 1}] end]
    set offset [lindex $sigma end]
    # sigma's constant is kept off zero, where the zeros of sigma would run off to infinity
    if {abs($offset) < 1e-8} {
        set offset [expr {$offset < 0 ? -1e-8 : 1e-8}]
    }

    # A - b c^T / d in real block form
    set matrix {}
    set drive {}
    set index 0
    foreach pole $poles {
        lassign $pole alpha beta
        if {$beta == 0} {
            set row [lrepeat $size 0.0]
            lset row $index $alpha
            lappend matrix $row
            lappend drive 1.0
            incr index
            continue
        }
        set row [lrepeat $size 0.0]
        lset row $index $alpha
        lset row [expr {$index + 1}] $beta
        lappend matrix $row
        set row [lrepeat $size 0.0]
        lset row $index [expr {-$beta}]
        lset row [expr {$index + 1}] $alpha
        lappend matrix $row
        lappend drive 2.0 0.0
        incr index 2
    }
    for {set i 0} {$i < $size} {incr i} {
        set gain [expr {[lindex $drive $i] / $offset}]
        if {$gain == 0} continue
        for {set j 0} {$j < $size} {incr j} {
            lset matrix $i $j [expr {[lindex $matrix $i $j] - $gain * [lindex $sigma $j]}]
        }
    }

    set relocated {}
    foreach eigenvalue [real_eigenvalues $matrix] {
        if {[lindex $eigenvalue 1] >= 0} {
            lappend relocated $eigenvalue
        }
    }
    return $relocated
}

# residues and constant with the poles fixed, and the weighted rms misfit
proc fit_residues {ys reals imaginaries weights poles} {
    set rhs_re {}
    set rhs_im {}
    foreach re $reals im $imaginaries weight $weights {
        lappend rhs_re [expr {$weight * $re}]
        lappend rhs_im [expr {$weight * $im}]
    }
    set columns [weighted_columns [sample_bases $ys $poles] $weights]
    set solution [least_squares $columns [concat $rhs_re $rhs_im]]

    set residues {}
    set index 0
    foreach pole $poles {
        if {[lindex $pole 1] == 0} {
            lappend residues [list [lindex $solution $index] 0.0]
            incr index
        } else {
            lappend residues [lrange $solution $index [expr {$index + 1}]]
            incr index 2
        }
    }
    set constant [lindex $solution end]

    set misfit 0.0
    foreach y $ys re $reals im $imaginaries weight $weights {
        lassign [rational_value $poles $residues $constant $y] value_re value_im
        set misfit [expr {$misfit + $weight * $weight * (($value_re - $re) ** 2 + ($value_im - $im) ** 2)}]
    }
    return [list $residues $constant [expr {sqrt($misfit / [llength $ys])}]]
}

# sum of r/(jy - p) + conj(r)/(jy - conj(p)) over the pairs, r/(jy - p) over real poles, plus d
proc rational_value {poles residues constant y} {
    set total_re $constant
    set total_im 0.0
    foreach pole $poles residue $residues {
        lassign [pole_term $pole $residue $y] re im
        set total_re [expr {$total_re + $re}]
        set total_im [expr {$total_im + $im}]
    }
    return [list $total_re $total_im]
}

proc pole_term {pole residue y} {
    lassign $pole alpha beta
    lassign $residue r_re r_im
    set lower [expr {$y - $beta}]
    set first [expr {$alpha * $alpha + $lower * $lower}]
    set u_re [expr {-$alpha / $first}]
    set u_im [expr {-$lower / $first}]
    if {$beta == 0} {
        return [list [expr {$r_re * $u_re}] [expr {$r_re * $u_im}]]
    }
    set upper [expr {$y + $beta}]
    set second [expr {$alpha * $alpha + $upper * $upper}]
    set v_re [expr {-$alpha / $second}]
    set v_im [expr {-$upper / $second}]
    return [list [expr {$r_re * ($u_re + $v_re) - $r_im * ($u_im - $v_im)}] \
        [expr {$r_re * ($u_im + $v_im) + $r_im * ($u_re - $v_re)}]]
}

proc vector_fit {frequencies reals imaginaries order {iterations 6}} {
    if {![string is integer -strict $order] || $order < 1} {
        error "the order must be a positive integer"
    }
    fit_samples $frequencies $reals $imaginaries [expr {$order + 2}]

    # s in units of the band's geometric middle
    set pi [expr {acos(-1)}]
    set first [lindex $frequencies 0]
    set last [lindex $frequencies end]
    set middle [expr {2 * $pi * sqrt($first * $last)}]
    set ys {}
    set weights {}
    foreach frequency $frequencies re $reals im $imaginaries {
        lappend ys [expr {2 * $pi * $frequency / $middle}]
        lappend weights [expr {1.0 / hypot($re, $im)}]
    }

    # starting pairs spread evenly in log frequency, damped by 1 %
    set pairs [expr {$order / 2}]
    set low [expr {$first / sqrt($first * $last)}]
    set high [expr {$last / sqrt($first * $last)}]
    set poles {}
    for {set k 0} {$k < $pairs} {incr k} {
        set place [expr {$pairs > 1 ? double($k) / ($pairs - 1) : 0.5}]
        set beta [expr {$low * pow($high / $low, $place)}]
        lappend poles [list [expr {-$beta / 100}] $beta]
    }
    if {$order % 2} {
        lappend poles {-1.0 0.0}
    }

    # Poles are never flipped into the left half-plane, because a growing oscillation must keep its
    # negative damping.
    for {set k 0} {$k < $iterations} {incr k} {
        set poles [relocate_poles $ys $reals $imaginaries $weights $poles]
    }
    lassign [fit_residues $ys $reals $imaginaries $weights $poles] residues constant misfit

    # back to rad/s, pairs in rising natural frequency
    set scaled {}
    foreach pole $poles residue $residues {
        lassign $pole alpha beta
        lassign $residue r_re r_im
        lappend scaled [list [expr {hypot($alpha, $beta)}] \
            [list [expr {$alpha * $middle}] [expr {$beta * $middle}]] \
            [list [expr {$r_re * $middle}] [expr {$r_im * $middle}]]]
    }
    set poles {}
    set residues {}
    foreach entry [lsort -real -index 0 $scaled] {
        lappend poles [lindex $entry 1]
        lappend residues [lindex $entry 2]
    }
    return [dict create poles $poles residues $residues constant $constant error $misfit order $order]
}

# phase margin in degrees of the second-order loop with damping ratio zeta
proc equivalent_margin {zeta} {
    set square [expr {$zeta * $zeta}]
    set crossover [expr {sqrt(sqrt(1 + 4 * $square * $square) - 2 * $square)}]
    return [expr {atan(2 * $zeta / $crossover) * 180 / acos(-1)}]
}

# largest |r/(jw - p) + conj(r)/(jw - conj(p))| on the grid over the largest |H| there
proc pole_share {pole residue frequencies largest} {
    set pi [expr {acos(-1)}]
    set term 0.0
    foreach frequency $frequencies {
        lassign [pole_term $pole $residue [expr {2 * $pi * $frequency}]] term_re term_im
        set term [expr {max($term, hypot($term_re, $term_im))}]
    }
    return [expr {$term / $largest}]
}

# a pole of the same kind at another order within 5 % in natural frequency and 0.03 in damping ratio
proc pole_confirmed {entry entries} {
    foreach other $entries {
        if {[dict get $other order] == [dict get $entry order]} continue
        if {[dict get $other kind] ne [dict get $entry kind]} continue
        if {abs([dict get $other hz] - [dict get $entry hz]) > 0.05 * [dict get $entry hz]} continue
        if {abs([dict get $other zeta] - [dict get $entry zeta]) > 0.03} continue
        return 1
    }
    return 0
}

proc frequency_text {hz} {
    foreach {scale unit} {1e9 GHz 1e6 MHz 1e3 kHz} {
        if {$hz >= $scale} {
            return [format "%.4g %s" [expr {$hz / $scale}] $unit]
        }
    }
    return [format "%.4g Hz" $hz]
}

proc pole_text {entry} {
    set where [format "(order %d, carrying %.3g %% of the transfer)" [dict get $entry order] \
        [expr {100 * [dict get $entry share]}]]
    if {[dict get $entry kind] eq "real"} {
        return "the growing real pole at [frequency_text [dict get $entry hz]] $where"
    }
    return [format "the pair at %s with damping ratio %.3f %s" [frequency_text [dict get $entry hz]] \
        [dict get $entry zeta] $where]
}

proc closed_loop_damping {frequencies reals imaginaries {orders {10 12 14}} {top_hz 500e6} {share_min 0.01}} {
    if {[llength $orders] < 2} {
        error "a pair is confirmed by a second fit order, so at least two orders are needed"
    }
    foreach order $orders {
        if {![string is integer -strict $order] || $order < 2} {
            error "'$order' is not a fit order"
        }
    }
    fit_samples $frequencies $reals $imaginaries [expr {[tcl::mathfunc::max {*}$orders] + 2}]
    set pi [expr {acos(-1)}]
    set notes {}
    set largest 0.0
    foreach re $reals im $imaginaries {
        set largest [expr {max($largest, hypot($re, $im))}]
    }

    # pairs and growing real poles up to top_hz from every fit that matches
    set entries {}
    set kept {}
    set above 0
    foreach order $orders {
        if {[catch {vector_fit $frequencies $reals $imaginaries $order} fit]} {
            lappend notes "The order $order fit failed ($fit) and was left out."
            continue
        }
        set misfit [dict get $fit error]
        # A fit that misses by 0.5 % rms could hide or invent a pair that carries 1 % of the
        # transfer. Fits of ngspice AC results and of exact rational data miss by 1e-4 or less.
        if {$misfit > 0.005} {
            lappend notes [format "The order %d fit missed the samples by %.2g %% rms and was left out." \
                $order [expr {100 * $misfit}]]
            continue
        }
        lappend kept $order
        foreach pole [dict get $fit poles] residue [dict get $fit residues] {
            lassign $pole alpha beta
            if {$beta == 0 && $alpha <= 0} continue
            set magnitude [expr {hypot($alpha, $beta)}]
            set hz [expr {$magnitude / (2 * $pi)}]
            if {$hz > $top_hz} {
                incr above
                continue
            }
            lappend entries [dict create order $order kind [expr {$beta == 0 ? "real" : "pair"}] hz $hz \
                zeta [expr {$beta == 0 ? -1.0 : -$alpha / $magnitude}] \
                share [pole_share $pole $residue $frequencies $largest]]
        }
    }
    if {[llength $kept] == 0} {
        error "no fit order matched the samples. [join $notes { }]"
    }
    if {[llength $kept] == 1} {
        error "only the order $kept fit matched the samples, so no pair could be confirmed. [join $notes { }]"
    }

    # the least-damped confirmed pole that carries a share, and the least-damped unconfirmed one
    set pairs 0
    set growing 0
    set small 0
    set unconfirmed 0
    set best ""
    set doubtful ""
    foreach entry $entries {
        if {[dict get $entry kind] eq "pair"} {
            incr pairs
        } else {
            incr growing
        }
        set zeta [dict get $entry zeta]
        if {[dict get $entry share] < $share_min} {
            incr small
        } elseif {![pole_confirmed $entry $entries]} {
            incr unconfirmed
            if {$doubtful eq "" || $zeta < [dict get $doubtful zeta]} {
                set doubtful $entry
            }
        } elseif {$best eq "" || $zeta < [dict get $best zeta]} {
            set best $entry
        }
    }

    # notes
    set seen "The fits of orders [join [lrange $kept 0 end-1] {, }] and [lindex $kept end] gave $pairs\
        [expr {$pairs == 1 ? "pair" : "pairs"}]"
    if {$growing} {
        append seen " and $growing growing real [expr {$growing == 1 ? "pole" : "poles"}]"
    }
    lappend notes "$seen up to [frequency_text $top_hz]."
    if {$above} {
        lappend notes "$above [expr {$above == 1 ? "pole above it was" : "poles above it were"}] not judged."
    }
    if {$small} {
        lappend notes [format "%d carried less than %.3g %% of the transfer and %s set aside." \
            $small [expr {100 * $share_min}] [expr {$small == 1 ? "was" : "were"}]]
    }
    if {$unconfirmed} {
        lappend notes "$unconfirmed had no match at another order and [expr {$unconfirmed == 1 ? "was" : "were"}]\
            set aside."
        lappend notes "The least damped of them was [pole_text $doubtful]."
    }

    # Pairs damped above 1/sqrt(2) have no resonant peak, and the orders often split them into
    # real poles in different ways, so only a less damped unconfirmed pole leaves the figure open.
    if {$doubtful ne "" && [dict get $doubtful zeta] < sqrt(0.5)
            && ($best eq "" || [dict get $doubtful zeta] < [dict get $best zeta])} {
        error "no other fit order confirms [pole_text $doubtful], so the damping is undecided.\
            [join $notes { }]"
    }
    if {$best eq ""} {
        if {$unconfirmed} {
            lappend notes "The loop showed no complex pair that two fit orders agree on."
        } else {
            lappend notes "The loop showed no complex pair."
        }
        return [dict create notes $notes]
    }
    set zeta [dict get $best zeta]
    set text [pole_text $best]
    if {[dict get $best kind] eq "real"} {
        lappend notes "[string toupper $text 0 0] set the figure as a damping ratio of -1."
    } else {
        lappend notes "[string toupper $text 0 0] set the figure."
    }
    return [dict create damping_ratio $zeta pair_hz [dict get $best hz] \
        damping_margin_deg [equivalent_margin $zeta] order [dict get $best order] notes $notes]
}
