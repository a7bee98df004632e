// inseries transmit FFE as an IBIS-AMI model: main and post cursor set by h
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <string>
#include <vector>

namespace {

const int SETTING_MAX = 15;
const int SETTING_DEFAULT = 8;

// The driver has 24 slices, one of them split into two halves, so h counts post half-slices
// out of 48. The de-emphasis bench at tt, ss and ff (de-emphasis bench notes) lands within
// 0.03 dB of these ideal taps at every setting, so the model keeps them.
const double HALF_SLICES = 48.0;

struct Model {
    int setting = SETTING_DEFAULT;
    double main_tap = 1.0;
    double post_tap = 0.0;
    long samples_per_bit = 0;
    std::vector<double> history;
    std::string parameters_out;
    std::string message;
};

// parameter string

struct Cursor {
    const char *text;
    size_t at = 0;

    void skip_space() {
        while (text[at] && std::isspace(static_cast<unsigned char>(text[at])))
            ++at;
    }

    bool token(std::string &word) {
        skip_space();
        word.clear();
        if (text[at] == '"') {
            ++at;
            while (text[at] && text[at] != '"')
                word += text[at++];
            if (text[at] != '"')
                return false;
            ++at;
            return true;
        }
        while (text[at] && text[at] != '(' && text[at] != ')'
               && !std::isspace(static_cast<unsigned char>(text[at])))
            word += text[at++];
        return !word.empty();
    }
};

bool whole_number(const std::string &word, long &value) {
    if (word.empty())
        return false;
    char *end = nullptr;
    value = std::strtol(word.c_str(), &end, 10);
    return *end == '\0';
}

// Reads "(root (name value) ...)". Only h is the model's own; a leaf of any other name is
// passed over, so that a tool may send reserved parameters too.
bool read_parameters(const char *text, Model &model) {
    if (!text) {
        model.message = "error: no parameter string";
        return false;
    }
    Cursor cursor{text};
    std::string word;
    cursor.skip_space();
    if (text[cursor.at] != '(') {
        model.message = "error: the parameter string does not start with '('";
        return false;
    }
    ++cursor.at;
    if (!cursor.token(word)) {
        model.message = "error: the parameter string has no root name";
        return false;
    }

    while (true) {
        cursor.skip_space();
        char next = text[cursor.at];
        if (next == ')')
            break;
        if (next != '(') {
            model.message = "error: unreadable parameter string near offset " + std::to_string(cursor.at);
            return false;
        }
        ++cursor.at;
        std::string name;
        if (!cursor.token(name)) {
            model.message = "error: a parameter without a name";
            return false;
        }
        cursor.skip_space();
        if (text[cursor.at] == '(') {
            // a branch of another tool's parameters: skip to its matching parenthesis
            int depth = 1;
            while (depth > 0 && text[cursor.at]) {
                ++cursor.at;
                if (text[cursor.at] == '(')
                    ++depth;
                else if (text[cursor.at] == ')')
                    --depth;
            }
            if (!text[cursor.at]) {
                model.message = "error: unbalanced parentheses in the parameter string";
                return false;
            }
            ++cursor.at;
            continue;
        }
        std::vector<std::string> values;
        while (true) {
            cursor.skip_space();
            if (text[cursor.at] == ')' || !text[cursor.at])
                break;
            if (!cursor.token(word)) {
                model.message = "error: unreadable value of " + name;
                return false;
            }
            values.push_back(word);
        }
        if (text[cursor.at] != ')') {
            model.message = "error: unbalanced parentheses in the parameter string";
            return false;
        }
        ++cursor.at;

        if (name == "h") {
            long setting = 0;
            if (values.size() != 1 || !whole_number(values[0], setting)) {
                model.message = "error: h must be one whole number";
                return false;
            }
            if (setting < 0 || setting > SETTING_MAX) {
                model.message = "error: h = " + values[0] + " is outside 0 to 15";
                return false;
            }
            model.setting = static_cast<int>(setting);
        }
    }
    return true;
}

// the FFE

void set_taps(Model &model) {
    model.post_tap = -model.setting / HALF_SLICES;
    model.main_tap = 1.0 + model.post_tap;
}

void filter_row(double *row, long size, const Model &model) {
    long delay = model.samples_per_bit;
    for (long n = size - 1; n >= 0; --n) {
        double earlier = n >= delay ? row[n - delay] : 0.0;
        row[n] = model.main_tap * row[n] + model.post_tap * earlier;
    }
}

void describe(Model &model) {
    char text[160];
    std::snprintf(text, sizeof text, "(inseries_tx (main_tap %.6f) (post_tap %.6f))",
                  model.main_tap, model.post_tap);
    model.parameters_out = text;
}

}  // namespace

extern "C" {

long AMI_Init(double *impulse_matrix, long row_size, long aggressors, double sample_interval,
              double bit_time, char *AMI_parameters_in, char **AMI_parameters_out,
              void **AMI_memory_handle, char **msg) {
    Model *model = new Model;
    if (AMI_memory_handle)
        *AMI_memory_handle = model;

    bool ready = read_parameters(AMI_parameters_in, *model);
    if (ready) {
        double ratio = sample_interval > 0 ? bit_time / sample_interval : 0.0;
        long rounded = std::lround(ratio);
        if (rounded < 1 || std::fabs(ratio - rounded) > 1e-6 * ratio) {
            model->message = "error: the bit time must be a whole number of sample intervals";
            ready = false;
        } else {
            model->samples_per_bit = rounded;
        }
    }
    if (ready && (!impulse_matrix || row_size < 1 || aggressors < 0)) {
        model->message = "error: no impulse response";
        ready = false;
    }

    if (ready) {
        set_taps(*model);
        model->history.assign(model->samples_per_bit, 0.0);
        for (long row = 0; row <= aggressors; ++row)
            filter_row(impulse_matrix + row * row_size, row_size, *model);
        char text[120];
        std::snprintf(text, sizeof text, "inseries_tx: h = %d, main %.6f, post %.6f",
                      model->setting, model->main_tap, model->post_tap);
        model->message = text;
    }

    describe(*model);
    if (AMI_parameters_out)
        *AMI_parameters_out = const_cast<char *>(model->parameters_out.c_str());
    if (msg)
        *msg = const_cast<char *>(model->message.c_str());
    return ready ? 1 : 0;
}

long AMI_GetWave(double *wave, long wave_size, double *clock_times, char **AMI_parameters_out,
                 void *AMI_memory) {
    Model *model = static_cast<Model *>(AMI_memory);
    if (!model || model->samples_per_bit < 1 || !wave || wave_size < 0)
        return 0;

    // The post tap reaches one bit back, into the previous call's samples.
    long delay = model->samples_per_bit;
    std::vector<double> joined(model->history);
    joined.insert(joined.end(), wave, wave + wave_size);
    for (long n = 0; n < wave_size; ++n)
        wave[n] = model->main_tap * joined[n + delay] + model->post_tap * joined[n];
    model->history.assign(joined.end() - delay, joined.end());

    if (clock_times)
        clock_times[0] = -1.0;
    if (AMI_parameters_out)
        *AMI_parameters_out = const_cast<char *>(model->parameters_out.c_str());
    return 1;
}

long AMI_Close(void *AMI_memory) {
    delete static_cast<Model *>(AMI_memory);
    return 1;
}

}  // extern "C"
