package require Tcl 8.6
package provide hoads::files 0.1

namespace eval hoads {}

# a file written whole or not at all: an error leaves the earlier version in place
proc hoads::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path.new w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $path.new $path
}
