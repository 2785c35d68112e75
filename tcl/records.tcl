# Steps shared by the generators of the committed records

namespace eval records {}

# Short hash of HEAD in ROOT, marked when the tree has changes outside the record itself
proc records::commit {root record} {
    set here [pwd]
    cd $root
    try {
        set hash [exec git rev-parse --short HEAD]
        set changes [exec git status --porcelain -- . ":(exclude)$record"]
    } finally {
        cd $here
    }
    if {[string trim $changes] ne ""} {
        append hash " with uncommitted changes"
    }
    return $hash
}
