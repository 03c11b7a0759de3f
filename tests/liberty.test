package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. char liberty.tcl]

# FIXTURES
set text {library (test) {
  cell (cell_a) {
    pin (Y) {
      timing () {
        related_pin : "A";
        cell_rise (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.01, 0.02", \
            "0.03, 0.04" \
          );
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.11, 0.12", \
            "0.13, 0.14" \
          );
        }
        cell_fall (delay) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.21, 0.22" \
          );
        }
      }
    }
    pin (A) {
      capacitance : 0.0029;
      rise_capacitance : 0.0031;
    }
  }
  cell (cell_b) {
  }
}
}

proc rows {count columns base} {
    set rows {}
    for {set row 0} {$row < $count} {incr row} {
        set values {}
        for {set column 0} {$column < $columns} {incr column} {
            lappend values [expr {$base + $row * 0.1 + $column * 0.01}]
        }
        lappend rows $values
    }
    return $rows
}

set slews {0.0186 0.0966 0.3294}
set loads {0.001 0.006}
set timing [dict create related A type combinational sense negative_unate \
    cell_rise [rows 3 2 1] cell_fall [rows 3 2 2] rise_transition [rows 3 2 3] fall_transition [rows 3 2 4]]
set power [dict create related A rise_power [rows 3 2 5] fall_power [rows 3 2 -6]]
set data [dict create name epochsync_typ_1p20V_25C vdd 1.2 temp 25 slews $slews loads $loads cells [list \
    [dict create name test_inv kind combinational area 9.6768 leakage {!A 37.5 A 54.25} pins [list \
        [dict create name A direction input capacitance 0.0037 rise_capacitance 0.0038 fall_capacitance 0.0036] \
        [dict create name Y direction output function "!A" timing [list $timing] power [list $power]]]] \
    [dict create name test_tap kind tap area 2.4192 leakage {} pins {}]]]

# A flop with its own values in every table, so a swapped index or table shows
set constraint_slews {0.0186 0.3294 1.263}
proc square {base} {
    lmap row {0 1 2} {lmap column {0 1 2} {expr {$base + $row * 0.01 + $column * 0.001}}}
}
set flop_timing [dict create related CK type rising_edge sense non_unate \
    cell_rise [rows 3 2 1] cell_fall [rows 3 2 2] rise_transition [rows 3 2 3] fall_transition [rows 3 2 4]]
set flop [dict create name test_dff kind sequential area 67.7376 \
    leakage {!D&!CK&!Q 499.5 D&CK&Q 354.25} ff {variable IQ next_state D clocked_on CK} pins [list \
    [dict create name D direction input capacitance 0.005 rise_capacitance 0.0051 fall_capacitance 0.0049 \
        constraints [list \
            [dict create related CK type setup_rising rise_constraint [square 0.1] fall_constraint [square 0.2]] \
            [dict create related CK type hold_rising rise_constraint [square -0.1] fall_constraint [square -0.2]]] \
        power [list [dict create rise_power {0.041 0.042 0.055} fall_power {0.047 0.048 0.05}]]] \
    [dict create name CK direction input clock true capacitance 0.006 rise_capacitance 0.006 fall_capacitance 0.006 \
        power [list [dict create rise_power {-0.0003 -0.0005 -0.0004} fall_power {0.0101 0.0099 0.0102}]]] \
    [dict create name Q direction output function IQ timing [list $flop_timing] \
        power [list [dict create related CK rise_power [rows 3 2 5] fall_power [rows 3 2 6]]]]]]
set flop_data [dict create name epochsync_typ_1p20V_25C vdd 1.2 temp 25 slews $slews loads $loads \
    constraint_slews $constraint_slews cells [list $flop]]

# READER
test read-1 {value at an index point} -body {
    liberty::value [liberty::table [liberty::timing [liberty::cell [liberty::parse $text] cell_a] Y A] cell_rise] 0.0966 0.001
} -result 0.03

test read-2 {related pins kept apart} -body {
    set cell [liberty::cell [liberty::parse $text] cell_a]
    list [liberty::value [liberty::table [liberty::timing $cell Y B] cell_rise] 0.0186 0.0234] \
        [liberty::attribute [liberty::child $cell pin A] capacitance]
} -result {0.12 0.0029}

test read-3 {slew just off an index point} -body {
    liberty::value [liberty::table [liberty::timing [liberty::cell [liberty::parse $text] cell_a] Y A] cell_rise] 0.0967 0.001
} -returnCodes error -match glob -result {0.0967 is not an index point*}

test read-3a {an index point is matched within 1e-9 ns, and not just past it} -body {
    set table [liberty::table [liberty::timing [liberty::cell [liberty::parse $text] cell_a] Y A] cell_rise]
    list [liberty::value $table 0.0966000009 0.001] [catch {liberty::value $table 0.0966000011 0.001}]
} -result {0.03 1}

# A 2 by 3 table whose value is 10 * first + second, so bilinear reads are exact
set plane [dict create index_1 {0.1 0.3} index_2 {1.0 2.0 4.0} rows {{2.0 3.0 5.0} {4.0 5.0 7.0}}]

test interpolate-1 {between grid points a plane is read exactly, on either index} -body {
    list [format %.4f [liberty::interpolate $plane 0.2 1.5]] [format %.4f [liberty::interpolate $plane 0.25 3.0]]
} -result {3.5000 5.5000}

test interpolate-2 {a grid point reads its own value} -body {
    liberty::interpolate $plane 0.3 2.0
} -result 5.0

test interpolate-3 {just past either end of an index fails} -body {
    list [catch {liberty::interpolate $plane 0.30001 2.0} message] $message \
        [catch {liberty::interpolate $plane 0.2 0.999} other] $other
} -result {1 {0.30001 lies outside the index {0.1 0.3}} 1 {0.999 lies outside the index {1.0 2.0 4.0}}}

test read-4 {table with a missing row} -body {
    liberty::table [liberty::timing [liberty::cell [liberty::parse $text] cell_a] Y B] cell_fall
} -returnCodes error -result {cell_fall has 1 rows, expected 2}

test read-5 {missing table} -body {
    liberty::table [liberty::timing [liberty::cell [liberty::parse $text] cell_a] Y A] cell_fall
} -returnCodes error -result {no cell_fall in timing}

test read-6 {missing cell} -body {
    liberty::cell [liberty::parse $text] cell_c
} -returnCodes error -result {Liberty cell cell_c not found}

test read-7 {cell cut off before its end} -body {
    liberty::parse [string range $text 0 [string first "    pin (A)" $text]]
} -returnCodes error -match glob -result {Liberty: group * is not closed}

test read-8 {missing timing group} -body {
    liberty::timing [liberty::cell [liberty::parse $text] cell_a] Y C
} -returnCodes error -result {no timing from C to Y in cell cell_a}

test read-9 {attribute without its semicolon} -body {
    liberty::parse [string map {"capacitance : 0.0029;" "capacitance : 0.0029"} $text]
} -returnCodes error -match glob -result {Liberty: expected ';'*}

test read-10 {garbled number in a table} -body {
    liberty::table [liberty::timing [liberty::cell [liberty::parse [string map {0.03, 0.0x,} $text]] cell_a] Y A] cell_rise
} -returnCodes error -result {a row of cell_rise holds '0.0x'}

test read-11 {empty file} -body {
    liberty::parse ""
} -returnCodes error -result {Liberty: the file holds no library group}

test read-12 {text after the library} -body {
    liberty::parse "$text\ncell (stray) \{\n\}\n"
} -returnCodes error -result {Liberty: text after the end of the library group}

test read-13 {of several groups for one pin pair, the one with no when is taken} -body {
    set cell [liberty::cell [liberty::parse {library (test) {
  cell (c) {
    pin (X) {
      internal_power () { related_pin : "B"; when : "A"; rise_power (t) { index_1 ("1"); index_2 ("1"); values ("7.6"); } }
      internal_power () { related_pin : "B"; rise_power (t) { index_1 ("1"); index_2 ("1"); values ("6.1"); } }
      internal_power () { related_pin : "B"; when : "!A"; rise_power (t) { index_1 ("1"); index_2 ("1"); values ("5.2"); } }
    }
  }
}
}] c]
    liberty::value [liberty::table [liberty::internal_power $cell X B] rise_power] 1 1
} -result 6.1

test read-14 {two groups with no when for one pin pair fail} -body {
    set cell [liberty::cell [liberty::parse {library (test) {
  cell (c) {
    pin (X) {
      timing () { related_pin : "B"; }
      timing () { related_pin : "B"; }
    }
  }
}
}] c]
    liberty::timing $cell X B
} -returnCodes error -result {more than one timing from B to X in cell c}

test read-15 {an unclosed quote fails rather than being skipped} -body {
    liberty::parse "library (t) \{\n  a : \"abc ;\n\}\n"
} -returnCodes error -result {Liberty: cannot read the text at character 19}

test read-16 {a file whose top group is not a library fails} -body {
    liberty::parse "cell (x) \{\n  area : 1;\n\}\n"
} -returnCodes error -result {Liberty: the file does not start with a library group}

# WRITER
test write-1 {first line names the make target} -body {
    lindex [split [liberty::write $data] \n] 0
} -match glob -result {/\* Written by make lib (char/characterise.tcl)*}

test write-2 {every table written is read back at every index point} -body {
    set cell [liberty::cell [liberty::parse [liberty::write $data]] test_inv]
    set timing_group [liberty::timing $cell Y A combinational]
    set power_group [liberty::internal_power $cell Y A]
    set wrong {}
    foreach {group source} [list $timing_group $timing $power_group $power] {
        foreach name [dict keys $source] {
            if {$name in {related type sense}} continue
            set table [liberty::table $group $name]
            set row 0
            foreach slew $slews {
                set column 0
                foreach load $loads {
                    set expected [lindex [dict get $source $name] $row $column]
                    if {abs([liberty::value $table $slew $load] - $expected) > 1e-6 * abs($expected)} {
                        lappend wrong "$name $row $column"
                    }
                    incr column
                }
                incr row
            }
        }
    }
    list $wrong [liberty::attribute $timing_group timing_sense] [liberty::attribute $timing_group related_pin]
} -result {{} negative_unate A}

test write-3 {header, pins, leakage and capacitance read back} -body {
    set library [liberty::parse [liberty::write $data]]
    set cell [liberty::cell $library test_inv]
    set leakage [lmap group [liberty::children $cell leakage_power] {
        list [liberty::attribute $group when] [liberty::attribute $group value]}]
    list [lindex [dict get $library args] 0] [liberty::attribute $library nom_voltage] \
        [liberty::attribute $library nom_temperature] [liberty::attribute $library slew_lower_threshold_pct_rise] \
        [liberty::attribute $library slew_upper_threshold_pct_fall] [liberty::attribute $library input_threshold_pct_rise] \
        [liberty::attribute $cell area] [liberty::attribute $cell cell_leakage_power] $leakage \
        [liberty::attribute [liberty::child $cell pin A] fall_capacitance] \
        [liberty::attribute [liberty::child $cell pin Y] function] \
        [liberty::attribute [liberty::child $cell pin Y] max_capacitance] \
        [liberty::attribute [liberty::child $cell pin A] max_transition]
} -result {epochsync_typ_1p20V_25C 1.2 25 20 80 50 9.6768 45.875 {{!A 37.5} {A 54.25}} 0.0036 !A 0.006 0.3294}

test write-4 {the driver waveform is a straight ramp, whose full swing is the slew over 0.6} -body {
    set table [liberty::table [liberty::parse [liberty::write $data]] normalized_driver_waveform]
    list [dict get $table index_2] [liberty::value $table 0.3294 0.5] [liberty::value $table 0.3294 1]
} -result {{0 0.5 1} 0.2745 0.549}

test write-5 {a cell with no arcs has area and supplies only} -body {
    set cell [liberty::cell [liberty::parse [liberty::write $data]] test_tap]
    list [liberty::attribute $cell area] [lmap group [dict get $cell groups] {
        list [dict get $group type] [dict get $group args]}] [liberty::has_attribute $cell cell_leakage_power] \
        [liberty::attribute $cell dont_use]
} -result {2.4192 {{pg_pin VDD} {pg_pin VSS}} 0 true}

test write-6 {a table with a missing value cannot be read back} -body {
    set broken [dict replace $timing cell_rise [lreplace [dict get $timing cell_rise] 1 1 {1.1}]]
    set short [dict replace $data cells [list [dict replace [lindex [dict get $data cells] 0] pins [list \
        [lindex [dict get [lindex [dict get $data cells] 0] pins] 0] \
        [dict create name Y direction output function "!A" timing [list $broken] power [list $power]]]]]]
    liberty::table [liberty::timing [liberty::cell [liberty::parse [liberty::write $short]] test_inv] Y A] cell_rise
} -returnCodes error -result {cell_rise has a row of 1 values, expected 2}

test write-7 {a flop has its ff group, a clock pin and a rising edge to Q} -body {
    set cell [liberty::cell [liberty::parse [liberty::write $flop_data]] test_dff]
    set ff [lindex [liberty::children $cell ff] 0]
    set timing [liberty::timing $cell Q CK rising_edge]
    list [dict get $ff args] [liberty::attribute $ff next_state] [liberty::attribute $ff clocked_on] \
        [liberty::attribute [liberty::child $cell pin CK] clock] [liberty::has_attribute [liberty::child $cell pin D] clock] \
        [liberty::attribute [liberty::child $cell pin Q] function] [liberty::attribute $timing timing_sense] \
        [liberty::value [liberty::table $timing cell_fall] 0.0966 0.006]
} -result {{IQ IQN} D CK true 0 IQ non_unate 2.11}

test write-8 {setup and hold tables are read back at every index point, data slew by clock slew} -body {
    set cell [liberty::cell [liberty::parse [liberty::write $flop_data]] test_dff]
    set wrong {}
    foreach type {setup_rising hold_rising} rise {0.1 -0.1} fall {0.2 -0.2} {
        set group [liberty::timing $cell D CK $type]
        if {[liberty::has_attribute $group timing_sense]} {
            lappend wrong "$type has a sense"
        }
        foreach table {rise_constraint fall_constraint} base [list $rise $fall] {
            set read [liberty::table $group $table]
            foreach data_slew $constraint_slews row {0 1 2} {
                foreach clock_slew $constraint_slews column {0 1 2} {
                    set expected [expr {$base + $row * 0.01 + $column * 0.001}]
                    if {abs([liberty::value $read $data_slew $clock_slew] - $expected) > 1e-9} {
                        lappend wrong "$type $table $row $column"
                    }
                }
            }
        }
    }
    set template [liberty::child [liberty::parse [liberty::write $flop_data]] lu_table_template constraint_template]
    list $wrong [liberty::attribute $template variable_1] [liberty::attribute $template variable_2]
} -result {{} constrained_pin_transition related_pin_transition}

test write-9 {input pins carry energy over the input slew, with no related pin} -body {
    set cell [liberty::cell [liberty::parse [liberty::write $flop_data]] test_dff]
    set clock [liberty::pin_power $cell CK]
    set data_power [liberty::pin_power $cell D]
    list [liberty::value [liberty::table $clock fall_power] 0.3294] [liberty::value [liberty::table $data_power rise_power] 0.0186] \
        [dict get [liberty::table $data_power fall_power] index_2] \
        [liberty::value [liberty::table [liberty::internal_power $cell Q CK] rise_power] 0.3294 0.001]
} -result {0.0102 0.041 {} 5.2}

test write-10 {leakage of the flop is per state, with the mean as the cell's} -body {
    set cell [liberty::cell [liberty::parse [liberty::write $flop_data]] test_dff]
    list [liberty::attribute $cell cell_leakage_power] [lmap group [liberty::children $cell leakage_power] {
        liberty::attribute $group when}]
} -result {426.875 {!D&!CK&!Q D&CK&Q}}

test write-11 {a library without a flop has no constraint or input energy template} -body {
    set text [liberty::write $data]
    list [string match *constraint_template* $text] [string match *passive_energy_template* $text] \
        [string match *clock* $text] [string match {*ff (*} $text]
} -result {0 0 0 0}

test read-17 {a table over one index is read as one row, and a second index on it fails} -body {
    set table [liberty::table [liberty::pin_power [liberty::cell [liberty::parse [liberty::write $flop_data]] test_dff] CK] rise_power]
    list [dict get $table index_1] [liberty::value $table 0.0966] [catch {liberty::value $table 0.0966 0.001} message] $message
} -result {{0.0186 0.0966 0.3294} -0.0005 1 {the table has one index, but a second was given}}

test read-18 {a table over one index with a value missing fails} -body {
    set broken [dict replace $flop_data cells [list [dict replace $flop pins [list \
        [dict create name CK direction input clock true capacitance 0.006 rise_capacitance 0.006 fall_capacitance 0.006 \
            power [list [dict create rise_power {-0.0003 -0.0005} fall_power {0.0101 0.0099 0.0102}]]]]]]]
    liberty::table [liberty::pin_power [liberty::cell [liberty::parse [liberty::write $broken]] test_dff] CK] rise_power
} -returnCodes error -result {rise_power over one index is not one row of 3 values}

test read-19 {the power of an input pin is the group without a related pin} -body {
    set cell [liberty::cell [liberty::parse [liberty::write $flop_data]] test_dff]
    list [catch {liberty::pin_power $cell Q} message] $message
} -result {1 {no internal power of input Q in cell test_dff}}

cleanupTests
