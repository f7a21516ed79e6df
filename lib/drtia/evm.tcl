namespace eval ::drtia::evm {}
