# placeholder
namespace eval ::drtia::sweep {}
