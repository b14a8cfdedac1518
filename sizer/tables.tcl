namespace eval ::gieps::tables {}
