package require tcltest 2.5
namespace import ::tcltest::*

# The runner of tests/mutants/ on its own bad cases in tests/cases/mutants/.
# A mutant that is run and caught is shown by the stage "mutants" of make
# test. Each case runs the runner once, with the cases' folder of patches.
proc mutants_run {args} {
    set code [catch {exec env MUTANTS=tests/cases/mutants JOBS=2 WHOLE=0 [file join $::root tests mutants run] {*}$args} \
        message]
    set lines [split [regsub {\nchild process exited abnormally$} $message ""] \n]
    list $code [lrange $lines end-1 end]
}

test mutants-missing-patch "a mutant without its patch fails the runner" -body {
    mutants_run m00_absent
} -result {1 {{m00_absent: error: tests/cases/mutants/m00_absent.patch does not exist} {0 passed, 1 failed}}}

test mutants-no-file-named "a patch that names no test file fails the runner" -body {
    mutants_run no_file_named
} -result {1 {{no_file_named: error: the patch names no test file in one line 'Caught by: FILE.test'} {0 passed, 1 failed}}}

test mutants-not-applying "a patch that does not apply fails the runner" -body {
    mutants_run not_applying
} -result {1 {{not_applying: error: the patch does not apply} {0 passed, 1 failed}}}

test mutants-file-absent "a named test file that fails on the unchanged project fails the runner" -body {
    lassign [mutants_run file_absent] code lines
    list $code [string match "file_absent: error: absent.test fails on the unchanged project too (*" \
        [lindex $lines 0]] [lindex $lines 1]
} -result {1 1 {0 passed, 1 failed}}

test mutants-missed "a change that the named file lets pass is a missed mutant and fails the runner" -body {
    lassign [mutants_run comment_only] code lines
    list $code [string match "comment_only: missed, afga.test passed (* passed, 0 failed)" [lindex $lines 0]] \
        [lindex $lines 1]
} -result {1 1 {0 passed, 1 failed}}
