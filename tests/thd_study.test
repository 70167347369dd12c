package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root study allpass thd.tcl]

set cases [file join $root tests cases thd_study]
set table [::thd::read_table [file join $cases thd.tsv]]

# In thd.tsv odd codes have AP- 1% above AP+ and even codes 1% below, and
# AP+ falls as 1/(1 + code)^1.2 from 13.4% (6.7% for g2-1) at tt. A hand
# calculation puts code 3 at 2.54% and code 4 at 1.94%, and for g2-1 code 1
# at 2.92% and code 2 at 1.79%
test worse-both {the larger output counts, whichever it is} {
    list [::thd::worse $table drawn 0 tt] [::thd::worse $table drawn 1 tt]
} {13.4 5.891}

test passing {the codes within 2% at a corner read as words} {
    list [::thd::passing $table drawn tt 2] [::thd::passing $table g2-1 tt 2]
} {{4 to 15} {2 to 15}}

# Limits as the specification gives them: core_supply at most 100 uA and
# f0_ratio at least 5; drawn meets both, g2-1 reads 129.3 uA at fast_hot
set limits [list [dict create name core_supply min "" max 100] [dict create name f0_ratio min 5 max ""] \
    [dict create name thd_app min "" max 2]]

test broken-rows {a row that the committed sizes meet and the variant misses is named, one both meet is not} {
    ::thd::broken $table $limits g2-1
} {{core_supply 129.3 at fast_hot}}

test broken-none {a variant that breaks nothing reads none} {
    set text [::thd::record $table drawn $limits]
    regexp {breaks: none\.} $text
} 1

test record-supply {a record names the supply of its run and both tables} {
    set text [::thd::record $table g2-1 $limits]
    list [regexp {breaks: core_supply 129\.3 at fast_hot\.} $text] \
        [regexp -line {^\| 0 \| 6\.70 \(13\.40\) \| } $text] [regexp {Codes within 2%: 2 to 15 at tt;} $text]
} {1 1 1}

test record-unknown {a variant that the table lacks fails} -body {
    ::thd::record $table other
} -returnCodes error -result {thd: no variant 'other' in the variants and the table}

test table-short {a line that is not four cells fails} -body {
    ::thd::read_table [file join $cases short.tsv]
} -returnCodes error -result {thd: short.tsv line 6 has 3 cells, not 4}

test table-garbled {a value that is no number fails} -body {
    ::thd::read_table [file join $cases garbled.tsv]
} -returnCodes error -result {thd: garbled.tsv line 3: '13.4o' is not a number}

test table-header {a table without its header fails} -body {
    ::thd::read_table [file join $cases headless.tsv]
} -returnCodes error -result {thd: headless.tsv does not begin with its generated-by line and the header variant, figure, corner, value}

test table-missing {a missing table fails} -body {
    ::thd::read_table [file join $cases none.tsv]
} -returnCodes error -match glob -result {thd: no table *none.tsv; run tclsh study/allpass/thd.tcl first}

test figure-missing {a figure the table lacks fails} -body {
    ::thd::figure $table drawn thd.app20_pct_16 tt
} -returnCodes error -result {thd: the table has no thd.app20_pct_16 of drawn at tt}

cleanupTests
