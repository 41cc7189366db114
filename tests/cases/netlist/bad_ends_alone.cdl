* stray .ENDS
.ENDS
