# orrtrimwake

Capless 1.2 V, 5 mA LDO macro in SKY130 (work in progress).
