# PNG marking

# Insert a tEXt chunk after the PNG header
proc mark_generated {path text} {
    set channel [open $path rb]
    set image [read $channel]
    close $channel
    binary scan $image a8Ia4 signature length type
    if {$signature ne "\x89PNG\r\n\x1a\n" || $type ne "IHDR" || $length != 13} {
        error "$path is not a PNG file"
    }
    set body [binary format a4a* tEXt "Comment\0$text"]
    set chunk [binary format I [expr {[string length $body] - 4}]]$body[binary format I [zlib crc32 $body]]
    set channel [open $path wb]
    puts -nonewline $channel [string range $image 0 32]$chunk[string range $image 33 end]
    close $channel
}
