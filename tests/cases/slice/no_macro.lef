# no_macro.lef   a library without a macro
VERSION 5.8 ;

END LIBRARY
