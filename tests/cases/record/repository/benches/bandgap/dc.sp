* stand-in of the dc bench that the record case's report names
.end
