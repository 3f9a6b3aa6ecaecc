//------------------------------------------------------------------------------
// main.cpp  command dispatch of letdiv-measure
//------------------------------------------------------------------------------
#include "commands.h"
#include "parse.h"

#include <cstdio>
#include <exception>
#include <map>
#include <string>
#include <vector>

namespace {

const char* usage =
    "usage: letdiv-measure COMMAND FILE OPTIONS\n"
    "  duty FILE --signal COL --threshold V [--from T] [--to T]\n"
    "  strobe FILE --clock COL --strobe COL --threshold V --period T --codes CODEFILE\n"
    "  phase FILE --ref COL --ref-threshold V --edge fall|rise --vco-p COL --vco-n COL\n"
    "             --vco-period T [--centre T] [--from T] [--window N] [--settle N]\n"
    "             [--csv OUT]\n"
    "  delay FILE --from-signal COL --from-edge rise|fall --to-signal COL --to-edge rise|fall\n"
    "             --threshold V [--to-threshold V] [--from T] [--to T]\n"
    "  average FILE --signal COL [--from T] [--to T]\n"
    "  lockpoint FILE --ref COL --ref-threshold V --edge fall|rise --vco-p COL --vco-n COL\n"
    "             --vco-period T --held-p COL --held-n COL --slope fall|rise [--from T]\n"
    "  compare CSV --column NAME --model CSV --model-column NAME [--model-sign 1|-1]\n"
    "             [--settle N]\n"
    "FILE is ngspice wrdata output with wr_singlescale and wr_vecnames set.\n"
    "CSV is comma-separated with a header row of column names.\n"
    "Times are in seconds. Errors exit with status 2 and print no figure.\n";

using Command = Figures (*)(const std::vector<std::string>&);

const std::map<std::string, Command> commands = {
    {"duty",      measure_duty},
    {"strobe",    measure_strobe},
    {"phase",     measure_phase},
    {"delay",     measure_delay},
    {"average",   measure_average},
    {"lockpoint", measure_lockpoint},
    {"compare",   measure_compare},
};

}  // namespace

int main(int argc, char** argv)
{
    if (argc < 2) {
        std::fputs(usage, stderr);
        return 2;
    }

    std::string name = argv[1];
    if (name == "--help" || name == "-h") {
        std::fputs(usage, stdout);
        return 0;
    }

    auto command = commands.find(name);
    if (command == commands.end()) {
        std::fprintf(stderr, "letdiv-measure: unknown command %s\n%s", name.c_str(), usage);
        return 2;
    }

    std::vector<std::string> arguments(argv + 2, argv + argc);
    Figures figures;
    try {
        figures = command->second(arguments);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "letdiv-measure %s: %s\n", name.c_str(), error.what());
        return 2;
    }

    for (const Figure& figure : figures)
        std::printf("%s = %s\n", figure.name.c_str(), figure.value.c_str());
    return std::fflush(stdout) == 0 ? 0 : 2;
}
