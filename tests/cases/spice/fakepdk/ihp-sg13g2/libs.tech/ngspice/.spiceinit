* spiceinit of the fake kit used by the cache tests
setcs sourcepath = ( $sourcepath $PDK_ROOT/$PDK/libs.tech/ngspice/models )
*osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/absent.osdi'
osdi '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/tiny.osdi'
