namespace eval cells {
    variable kinds {combinational sequential tap tie fill}
}
