package require tcltest 2.5
namespace import ::tcltest::*

# The runner of tests/mutants/ must fail when it cannot run a mutant. A
# mutant that is run and caught is shown by the stage "mutants" of make test,
# which takes about a minute of one core for each.
test mutants-missing-patch "a mutant without its patch fails the runner" -body {
    set code [catch {exec [file join $::root tests mutants run] m00_absent} message]
    list $code [string match "*m00_absent: error: tests/mutants/m00_absent.patch does not exist\n0 passed, 1 failed*" \
        $message]
} -result {1 1}
