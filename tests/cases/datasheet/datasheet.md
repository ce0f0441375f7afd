# Test datasheet

## Electrical characteristics

<!-- generated: electrical characteristics; made by make datasheet (python3 -m leyra.datasheet), do not edit -->
placeholder
<!-- end generated: electrical characteristics -->

## Logic

<!-- generated: logic verification; made by make datasheet (python3 -m leyra.datasheet), do not edit -->
<!-- end generated: logic verification -->

## Bypass

<!-- generated: bypass characteristics; made by make datasheet (python3 -m leyra.datasheet), do not edit -->
<!-- end generated: bypass characteristics -->

<!-- generated: model figures; made by make datasheet (python3 -m leyra.datasheet), do not edit -->
<!-- end generated: model figures -->

## Absolute maximum ratings

<!-- generated: maximum rf input; made by make datasheet (python3 -m leyra.datasheet), do not edit -->
<!-- end generated: maximum rf input -->

<!-- generated: supply current with a signal; made by make datasheet (python3 -m leyra.datasheet), do not edit -->
<!-- end generated: supply current with a signal -->

Text after the sections stays.

<!-- generated: routed logic; made by make datasheet (python3 -m leyra.datasheet), do not edit -->
<!-- end generated: routed logic -->
